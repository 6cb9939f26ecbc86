* offtrain: `off` windows of 10 to 300 ns against a seeded photon train, `off` toggled at every phase of an event
* The analog frontend on transistors (the drawn core `core`, simulated on its
* extraction in sign-off, and the row driver), the hold-off logic as RTL
* through d_cosim (cells/channel_cosim.spice, as benches/train.sp; not the
* flow's netlist, so no timing figure is taken here: benches/offgate.sp
* times `off` on the flow's netlist). The channel's architecture, section
* "Force-off input `off` (stage 5)".
* The windows, photons and codes are written by benches/off_train.py (its
* docstring has the scenes) into build/offtrain/off.spice (make offtrain):
* fine dly 2 wid 1 with `off` rising at 0.5 ns steps from 1 ns before a
* photon to 13 ns after it, then fine dly 6 wid 1 with `off` rising about or
* after an event's E0 and falling in its hold-off, at its held-back recharge
* or after it; photons inside each window and after each fall.
* meas/offgate.py --train prints counted_missed, counted_outside, lockups,
* held_recharges, events_under_off, cut_rows, held_avalanches and the
* longest and shortest windows run, long_rows and unheld_windows (its
* docstring defines them).
.include ../cells/channel_cosim.spice
.include ../build/offtrain/off.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off 0 VDD 0 channel_cosim
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(xch.hold) v(xch.mr) v(row) v(off) v(clk) v(ph) v(rst_n) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n {offtrain_end}
.control
run
write offtrain.raw
.endc
.end
