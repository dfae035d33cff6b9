# ---------------------------------------------------------------------------
# sta.tcl  routed timing of the controller at one corner
# ---------------------------------------------------------------------------

foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_SDC FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)

# Routed design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design aac_ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Derates
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

# Report
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set report [open $::env(FLOW_REPORT) w]
puts $report "corner = $::env(FLOW_CORNER)"
puts $report [format "setup_ns = %.3f" [worst_slack -max]]
puts $report [format "hold_ns = %.3f" [worst_slack -min]]
close $report
