# SETUP
set results $::env(RESULTS)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -corner $corner -max]
  lappend hold [sta::worst_slack -corner $corner -min]
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
}
puts "setup by corner (ns): $setup"
puts "hold by corner (ns): $hold"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
