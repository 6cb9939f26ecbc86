# flow/orfs/pre_cts.tcl: run by the stock flow before clock-tree synthesis
# (PRE_CTS_TCL in flow/orfs/config.mk).
#
# The RTL draws its own clock tree from kit cells it names u_* (kept by the
# SDC's dont_touch): the main gate u_cg_main (the only cell on the free clock
# `clk`), a clock buffer after it for the synchroniser flops, and the
# second-level gates, each driving a few flops, balanced against each other
# (a gate's delay against the buffer's). The tree builder leaves the nets
# these cells drive as drawn: every buffer it adds there switches on every
# gated cycle of a dead time (energy_per_count), and its latency comes back
# in the path from the gated flops to the main gate's enable, which closes
# within one cycle. On today's RTL it added an H-tree of three clkbuf_2 on
# each of the four gated nets (0.5 ns more latency at the slow corner, logic
# energy 12.9 pJ an event at tt against 10.7 without those trees). A clock
# net that no such cell drives still gets a tree, of CTS_BUF_LIST.
# (`clk` itself has one sink: the tree builder skips it, CTS-0041.)
#
# Those clock cells lose their dont_touch for the tree builder only (post_cts.tcl
# reads the SDC again, which sets it back before timing repair): a netlist
# that puts flops on a net the builder does build (the planted fault
# state_on_free_clock puts them on `clk`, beside u_cg_main and u_cg_step)
# must still get its tree, and the builder cannot rewire a dont_touch cell's
# clock pin (ODB-0370).
set skip {}
foreach inst [get_cells -quiet u_*] {
  set master [get_property [get_lib_cells -of_objects $inst] name]
  # a kit clock cell: a clock gate, clock buffer, clock delay buffer or
  # clock inverter (dlclkp, sdlclkp, clkbuf, clkdlybuf4s*, clkinv*)
  if { ![string match "sky130_fd_sc_hd__*clk*" $master] } {
    continue
  }
  unset_dont_touch $inst
  foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
    foreach net [get_nets -quiet -of_objects $pin] {
      lappend skip [get_full_name $net]
    }
  }
}
if { [llength [get_cells -quiet u_cg_main]] != 1 } {
  error "pre_cts.tcl: the main clock gate u_cg_main is missing"
}
set_cts_config -skip_nets $skip
puts "pre_cts.tcl: the tree builder leaves the RTL's clock nets as drawn: $skip"
