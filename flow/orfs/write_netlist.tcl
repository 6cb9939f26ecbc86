# flow/orfs/write_netlist.tcl: the flow's netlist at one stage as Verilog,
# without the physical-only cells (tap, fill and decap cells: no signal pin,
# no logic). Run by mk/flow.mk with OpenROAD:
#   ODB_FILE=.../4_cts.odb VERILOG_FILE=out.v openroad -exit write_netlist.tcl
read_db $::env(ODB_FILE)
set physical {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set signal 0
    foreach mterm [$master getMTerms] {
      if { [lsearch -exact {POWER GROUND} [$mterm getSigType]] < 0 } {
        set signal 1
      }
    }
    if { !$signal } {
      lappend physical [$master getName]
    }
  }
}
write_verilog -remove_cells $physical $::env(VERILOG_FILE)
puts "write_netlist: [llength [[ord::get_db_block] getInsts]] instances, physical-only masters dropped: [llength $physical]"
