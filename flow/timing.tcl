# Routed timing at one corner

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(ROUTED_ODB)

# Take the latch gate's enable inputs off their nets
# OpenSTA breaks the loops through the enables, the latch gate and the
# latches without regard to set_disable_timing, and cuts real data arcs to do
# it (write to read_access, which leaves RDF untimed). This session only
# takes the two inputs off, which times the gate from CLK as the SDC's
# exception does.
unset_dont_touch [get_cells latch_gate]
unset_dont_touch [get_nets {WLE_RD WLE_WR}]
disconnect_pin WLE_RD latch_gate/B
disconnect_pin WLE_WR latch_gate/C

# Constraints with the built tree
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)

# Parasitics of the routed wires
# The SPEF is read back after the SDC, because OpenSTA times a load set
# before extraction wrongly until then.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# No loop left to break
with_output_to_variable disabled { report_disabled_edges }
if { [string match "*loop*" $disabled] } {
  error "OpenSTA still breaks a loop:\n$disabled"
}

# Worst path to every endpoint
report_checks -path_delay max -group_path_count 10000 -endpoint_path_count 1 -fields {slew cap} \
  -digits 4 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 10000 -endpoint_path_count 1 -fields {slew cap} \
  -digits 4 >> $::env(TIMING_REPORT)

# Summary for the log
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
