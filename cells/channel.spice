* channel: one photon-counting channel on transistors -- the analog frontend
* and the hold-off logic as a netlist of sky130_fd_sc_hd cells: the OpenROAD
* flow's netlist after clock-tree synthesis (`make flow-netlist`, from
* rtl/holdoff.sv, into build/holdoff_cts/holdoff.spice).
* Ports as in the channel's architecture (section "Blocks, ports,
* budgets"), with the code buses written bit by bit; `off` is the force-off
* input (the architecture's section "Force-off input `off` (stage 5)"): the
* logic's output hold drives the core's port hold; `hr` (static, 0 or VDD)
* selects the sense trigger's second threshold (the architecture's section
* "SPADs of the Delft thesis's kind, and the row driver drawn (stage 6)"):
* it goes to the core alone, the logic does not read it.
.include frontend.spice
.include ../build/holdoff_cts/holdoff.spice

.subckt channel anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off hr VDD VSS
xfe anode sense mr dead hold hr row VDD VSS frontend
xlogic clk rst_n sense dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off rch mr dead hold VDD VSS holdoff
.ends channel
