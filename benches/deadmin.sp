* deadmin: the shortest fine-range dead time (codes 0 and 0), worst phase
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge; simulated on its extraction in sign-off),
* the row driver, and the hold-off logic as the OpenROAD flow's netlist after
* clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`).
* dly = 0 and wid = 0 (rch from E0's own
* gated edge, for one clock: wid = 0 acts as 1). 8 photons every
* 16.25 ns sweep the clock period in 250 ps steps; meas/dead.py prints each
* event's d0w0_ns and, as fine_ns, the largest of them (the worst phase).
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
* the sense threshold mode `hr` (static): hrv = 0 here, the specification's
* rows; signoff's `at = { hrv = [1] }` (after this line in the run) sets it
* high for the high-resistance rows of signoff/channel.toml
.param hrv=0
vhr hr 0 {hrv*vdd}
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vcoarse coarse 0 0
vdly0 dly0 0 0
vdly1 dly1 0 0
vdly2 dly2 0 0
vdly3 dly3 0 0
vdly4 dly4 0 0
vwid0 wid0 0 0
vwid1 wid1 0 0
vwid2 wid2 0 0
vwid3 wid3 0 0
vwid4 wid4 0 0
vph ph 0 pulse(0 1 30n 10p 10p 100p 16.25n 8)
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse 0 hr VDD 0 channel
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(row) v(ph) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n 175n
.control
run
write deadmin.raw
.endc
.end
