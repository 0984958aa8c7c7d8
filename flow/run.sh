#!/bin/sh
set -eu
root=$(pwd)
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
platform="$flow_home/platforms/ihp-sg13g2"
work="${SIGNOFF_DIR:-$root/build/seq_flow}/flow"
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW, RTL TO ROUTED LAYOUT
# Yosys's abc can hang on a long TMPDIR, so it gets /tmp.
if ! make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 TMPDIR=/tmp > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  exit 1
fi

# FIGURES
results="$work/results/ihp-sg13g2/pumla_seq/base"
python3 -c 'import json, sys; print("route_violations =", json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/ihp-sg13g2/pumla_seq/base/5_2_route.json"
RESULTS="$results" SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1
grep "_ns = \|worst slack" "$work/report.log"
grep -q "^hold_slack_ns = " "$work/report.log" || { echo "no slack in the report" >&2; exit 1; }
