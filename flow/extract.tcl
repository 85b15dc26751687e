# Routed sequencer parasitics, one RC corner

foreach name {FLOW_RESULTS FLOW_RCX_RULES FLOW_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
if { ![file readable $::env(FLOW_RCX_RULES)] } {
  error "no extraction rules $::env(FLOW_RCX_RULES)"
}

# Extract the routed layout with the corner's rules
read_db $::env(FLOW_RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
