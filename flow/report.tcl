# run through the flow's makefile (make run RUN_SCRIPT=...), which sets the library lists and folders

define_corners slow fast typical
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
foreach lib $::env(TC_NLDM_LIB_FILES) {
  read_liberty -corner typical $lib
}

foreach name {6_final.odb 6_final.spef 6_final.sdc} {
  if { ![file exists $::env(RESULTS_DIR)/$name] } {
    error "missing $::env(RESULTS_DIR)/$name"
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/flow_bench.rpt w]

# slack in ps, the library's unit
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $report [format "setup_slack_ps %s = %.2f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
  puts $report [format "hold_slack_ps %s = %.2f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
report_checks -path_delay max -scenes slow -format full > $::env(REPORTS_DIR)/flow_bench_setup.rpt
report_checks -path_delay min -scenes fast -format full > $::env(REPORTS_DIR)/flow_bench_hold.rpt

# power with the reference at 500 MHz and cnt_clk at eight reference cycles over 32 (125 MHz), as in lock.
# Inputs other than the clocks switch 0.1 times a reference cycle with a duty of 0.5, and the activity
# propagates through the logic from there.
create_clock -name ref_clk -period 2000 [get_ports ref_clk]
create_clock -name cnt_clk -period 8000 [get_ports cnt_clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1 -duty 0.5
set power [sta::design_power [sta::find_scene typical]]
puts $report [format "power_w typical = %.6e" [lindex $power 3]]
close $report
report_power -scene typical > $::env(REPORTS_DIR)/flow_bench_power.rpt
