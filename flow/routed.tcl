# Routed netlist and antenna check

read_db $::env(ROUTED_ODB)

# Antennas on the routed wires
check_antennas -report_file $::env(ANTENNA_REPORT)

# Netlist without fill
# The fill cells' kit subcircuits hold no devices.
set fill_masters {}
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    if { [string match sg13g2_fill_* [$master getName]] } {
      lappend fill_masters [$master getName]
    }
  }
}
write_verilog -remove_cells $fill_masters $::env(ROUTED_NETLIST)
