# Final timing at one corner
set_cmd_units -time ns
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires and scale them to the corner
# The flow's rules hold one nominal corner, so resistance and capacitance are
# scaled by FLOW_RC_SCALE (about 11% up at the slow corner and down at the fast one).
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $::env(FLOW_RC_SCALE) -cc_factor $::env(FLOW_RC_SCALE) \
  -gndc_factor $::env(FLOW_RC_SCALE)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation

# Stop on a port or register the SDC leaves out
if { ![check_setup -verbose] } {
  puts stderr "check_setup found unconstrained timing"
  exit 1
}

# Print the worst paths, then the slacks
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "worst_setup_ns [worst_slack -max]"
puts "worst_hold_ns [worst_slack -min]"
