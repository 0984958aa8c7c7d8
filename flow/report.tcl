# SLACK AT THE SLOW AND FAST CORNERS WITH A 5 % DERATE
set base $::env(RESULTS)
read_db $base/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef -corner slow $base/6_final.spef
read_spef -corner fast $base/6_final.spef
read_sdc $base/6_final.sdc
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst_slack_scene returns seconds
set setup {}
set hold {}
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set s [expr {1e9 * [sta::worst_slack_scene $scene max]}]
  set h [expr {1e9 * [sta::worst_slack_scene $scene min]}]
  puts [format "setup_slack_%s_ns = %.4f" $corner $s]
  puts [format "hold_slack_%s_ns = %.4f" $corner $h]
  lappend setup $s
  lappend hold $h
}
report_worst_slack -max
report_worst_slack -min
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
