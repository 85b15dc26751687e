# Routed sequencer timing, one corner

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC FLOW_RC_CORNER FLOW_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)
puts "corner $::env(FLOW_CORNER)"
puts "parasitics $::env(FLOW_RC_CORNER) from $::env(FLOW_SPEF)"

# Load the routed netlist and its parasitics
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_verilog $results/6_final.v
link_design sequencer
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated

# Apply the sign-off derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check that every endpoint is constrained
check_setup -verbose

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
