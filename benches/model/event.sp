* event: the whole channel on transistors, for the model's own benches
* (model/characterise.py: detect, capture boundary, recharge, live-again and
* re-arm delays; model/agree.py: dead times at chosen event phases).
* Logic: the netlist of kit cells that signoff gives the command bench
* ($SIGNOFF_NETLIST, cell holdoff: the OpenROAD flow's netlist after
* clock-tree synthesis, build/holdoff_cts/holdoff.spice, `make
* flow-netlist`), with the drawn core's extraction (cell core).
*
* model/transistor.py writes two files beside this deck in the run folder and
* runs ngspice there (project files are found through sourcepath):
*   channel_top.spice  $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the wiring
*                      of cells/frontend.spice and cells/channel.spice with
*                      their .include lines left out (signoff's netlist holds
*                      the cells they include)
*   stimulus.spice     reset, the photon PWL, the code pins' PWLs, the
*                      force-off input's PWL (voff: low throughout unless
*                      model/agree.py asks for an `off` window), t_end
* and saves the nodes that meas/channel.py and the model's measures read.
.include channel_top.spice
.include stimulus.spice
.include benches/common/spad.inc
.include benches/common/clock.inc

vdd VDD 0 {vdd}
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off 0 VDD 0 channel
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(row) v(ph) v(clk) v(rst_n) v(xch.sense) v(xch.mr) v(xch.rch)
+ v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
+ v(off) v(xch.hold)
.tran 0.5n {t_end}
.control
run
write event.raw
.endc
.end
