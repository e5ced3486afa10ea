# ishmarg control logic constraints

# Clock
create_clock -name CLK -period 10 -waveform {0 5} [get_ports CLK]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Latch gate timed from CLK alone
# latch_gate closes the input latches as soon as CLK rises, ahead of either
# enable, and opens them only once both enables have fallen. OpenSTA would
# take the later enable path for the closing edge too (0.36 ns late at the
# slow corner), so the enable arcs are cut and the gate is timed from CLK.
set_disable_timing -from B -to Y [get_cells latch_gate]
set_disable_timing -from C -to Y [get_cells latch_gate]

# Datasheet setup and hold
# The inputs pass latches that are open while CLK is low and close at its
# rising edge. An input valid 1.0 ns before that edge arrives one period less
# 1.0 ns after the previous one, and an input that changes 0.3 ns after the
# edge arrives 0.3 ns after it, so OpenSTA checks each latch's closing edge
# against the datasheet's window.
# Buses are matched as A* rather than A[*], because OpenROAD stops on the
# latter with an stoi error.
set clocked_inputs [get_ports {A* CE WE D*}]
set_input_delay -clock CLK -max 9.0 $clocked_inputs
set_input_delay -clock CLK -min 0.3 $clocked_inputs
set_input_transition 0.1 [all_inputs]

# Asynchronous reset
set_false_path -from [get_ports RST_N]

# Loads of the macro's blocks
# The outputs drive the macro's own blocks, which are simulated at
# transistor level, so they carry loads and no output delay.
set_load 0.010 [get_ports RA*]
set_load 0.060 [get_ports {WLE_RD WLE_WR}]
set_load 0.021 [get_ports PRE_N]
set_load 0.021 [get_ports RDF]
set_load 0.005 [get_ports WD*]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
