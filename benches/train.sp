* train: the channel counts every avalanche of a seeded photon train
* The analog frontend on transistors (the drawn core `core`, simulated on its
* extraction in sign-off, and the row driver), the hold-off logic as RTL
* through d_cosim (cells/channel_cosim.spice; not the flow's netlist). The photon train and its codes are
* written by benches/photon_train.py into build/train/photons.spice (make
* train): fine dly 9 wid 1, then coarse dly 1 wid 1, then coarse dly 1 wid 31.
* meas/train.py reads the raw file and the train's photon list and prints
* counted_ratio, avalanches, unarmed_events, photons_under_mr,
* photons_after_rearm, the shortest low gap of the row and the largest SPAD
* charge per avalanche.
.include ../cells/channel_cosim.spice
.include ../build/train/photons.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
* the sense threshold mode `hr` (static): hrv = 0 here, the specification's
* rows; signoff's `at = { hrv = [1] }` (after this line in the run) sets it
* high for the high-resistance rows of signoff/channel.toml
.param hrv=0
vhr hr 0 {hrv*vdd}
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse 0 hr VDD 0 channel_cosim
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(xch.mr) v(xch.rch) v(row) v(ph) v(rst_n) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n {train_end}
.control
run
write train.raw
.endc
.end
