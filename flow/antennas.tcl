# Antenna check of the routed sequencer

if { ![info exists ::env(FLOW_RESULTS)] } {
  error "FLOW_RESULTS is not set"
}

read_db $::env(FLOW_RESULTS)/6_final.odb
check_antennas -verbose
