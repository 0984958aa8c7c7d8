#!/bin/sh
set -eu
bench="$1"
out="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$out"

case "$bench" in
  seq_sim)   files="rtl/pumla_seq.sv model/pumla_model.sv bench/seq/seq_sim_tb.sv"; figure="failures" ;;
  seq_reset) files="rtl/pumla_seq.sv bench/seq/seq_reset_tb.sv"; figure="unknown_outputs" ;;
  *) echo "unknown bench $bench" >&2; exit 2 ;;
esac

iverilog -g2012 -o "$out/$bench.vvp" $files
vvp -n "$out/$bench.vvp" > "$out/$bench.log"
cat "$out/$bench.log"
grep -q "^$figure = " "$out/$bench.log" || { echo "$bench printed no $figure" >&2; exit 1; }
