# Kept cells of the control logic

# Keep the cells that the RTL instantiates
foreach name {latch_gate read_enable_gate write_enable_gate precharge_buffer} {
  set instance [get_cells $name]
  if { [llength $instance] != 1 } {
    error "kept cell $name is not in the netlist"
  }
  set_dont_touch $instance
}

# Keep the enables and PRE_N unbuffered
# A buffer on WLE_RD or WLE_WR would let the port's enable fall after the
# latch gate's input, which is the race the gate is there to close.
set_dont_touch [get_nets {WLE_RD WLE_WR PRE_N}]

# Keep the CLK net
# Its kept loads may not move to other drivers, so CLK stays as it is
# and the clock tree starts below the latch gate and the clock gate.
set_dont_touch [get_nets CLK]
