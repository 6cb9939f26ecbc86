# flow/orfs/constraint.sdc: constraints of the hold-off logic (rtl/holdoff.sv)
# for the stock OpenROAD flow (flow/orfs/config.mk). Read at every step of the
# flow, and again after clock-tree synthesis by flow/orfs/post_cts.tcl with
# ::clock_tree_built set, so that timing repair sees the built tree.
#
# - clk: the free 500 MHz bench clock. Only u_cg_main sees it; the gated
#   clocks (gclk_g, gclk through the RTL's clock delay buffer, rclk, pclk,
#   sclk) follow from it through the kit's clock gates.
# - rst_n, sense, off, dly, wid, coarse are asynchronous (the channel's
#   architecture, section "Operation" and its code rules, and section
#   "Force-off input `off` (stage 5)"): sense is synchronised by u_cg_main's
#   latch and the flops s1, s2 (s2 stored inverted, s2n); sense and off
#   reach u_cg_main's GATE through the RTL's o21ai and nand2b (u_q_nh,
#   u_q_h) into the nand4 u_gate_en, beside the timed s2n, armed_q, hm and
#   hmn (rst_n opens it through armed_q's asynchronous clear); off is
#   sampled by o1 on its own gated clock;
#   rst_n's release by rsync1, rsync2; the codes are
#   quasi-static, loaded at E0 (dly, coarse; the choice of dly = 0 one gated
#   edge before, in uwn) and when rch rises (wid). They
#   get no hold check, and keep a bound of one clock period on their own
#   path delay (to a latch or flop), so that the flow cannot leave them
#   unbounded.
# - rch, mr, dead and hold drive analog blocks (the quench predriver, the
#   recharge driver, the row driver; hold the quench predriver and the
#   keeper's switch), not a clocked receiver: no output delay; each
#   carries the load of the gate it drives.

current_design holdoff

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# The kit cells that the RTL instantiates by name (its clock gates, the gated
# clock's buffer, the reset buffer) stay as they are: the flow's buffer
# removal and resizing leave them alone (OpenROAD only; a plain timer skips it).
if { [llength [info commands set_dont_touch]] } {
  set_dont_touch [get_cells u_*]
}

# The bench drives its inputs with kit cells and comparators: a 0.1 ns edge.
set_input_transition 0.1 [all_inputs]

# The analog receivers' gates: the quench predriver's and the recharge
# driver's first stage, and the row driver's input, each about 10 fF.
set_load 0.010 [get_ports {rch mr dead hold}]

# Asynchronous inputs: no hold or removal check (they are synchronised or
# quasi-static), and a bound of one period on the path from the pin.
set async_in [get_ports {rst_n sense dly[*] wid[*] coarse off}]
set_input_delay 0 -clock clk $async_in
# Asynchronous inputs: a path bound only (one period, clock latency left out).
set_max_delay $clk_period -ignore_clock_latency -from $async_in
# Asynchronous inputs: no hold or removal check (see above).
set_false_path -hold -from $async_in
