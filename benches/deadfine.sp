* deadfine: fine-range dead time, onset to re-armed, at 8 event phases a code
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge; simulated on its extraction in sign-off),
* the row driver, and the hold-off logic as the OpenROAD flow's netlist after
* clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`).
* Three segments; each photon lands later against the 2 ns clock than the one
* before (periods of a whole number of clocks plus a fraction), so the events
* of a code sweep one clock period, on both sides of the synchroniser's
* capture boundary wherever it lies:
*   d4w1  from  50 ns, 8 photons every 30.25 ns: 250 ps apart in phase
*         (dead_time_fine_d4: 10 to 18 ns)
*   d31w1 from 310 ns, 4 photons every 78.5 ns: 500 ps apart in phase
*         (dead_time_fine_d31: 64 to 72 ns; the channel's architecture,
*         section "Views and benches", asks 4 phases for d31, since the phase
*         dependence lies in the synchroniser, the same at every code); each
*         photon comes 6.5 ns after the row's upper bound
*   d0w1  from 635 ns, 8 photons every 16.25 ns: 250 ps apart in phase
*         (printed at every corner: the design review, R7)
* Codes change in quiet gaps (at 295 ns and 625 ns). The first photon comes
* 40 ns after reset's release: a quench loop that came up set at power-up
* gives one d4w1 hold-off after the release, which ended at 28.8 ns at
* ss_cold without device bypass (issue 11), too near a first photon at 30 ns.
* meas/dead.py reads the raw file and prints one d<dly>w<wid>_ns line per event, the codes read from the
* code pins at onset.
* sense, mr and rch are saved too: meas/compare_crossings.py compares their
* crossings between two solver settings (the device-bypass check, issue 11).
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vcoarse coarse 0 0
vdly0 dly0 0 pwl(0 0 295n 0 295.05n {vdd} 625n {vdd} 625.05n 0)
vdly1 dly1 0 pwl(0 0 295n 0 295.05n {vdd} 625n {vdd} 625.05n 0)
vdly2 dly2 0 pwl(0 {vdd} 625n {vdd} 625.05n 0)
vdly3 dly3 0 pwl(0 0 295n 0 295.05n {vdd} 625n {vdd} 625.05n 0)
vdly4 dly4 0 pwl(0 0 295n 0 295.05n {vdd} 625n {vdd} 625.05n 0)
vwid0 wid0 0 {vdd}
vwid1 wid1 0 0
vwid2 wid2 0 0
vwid3 wid3 0 0
vwid4 wid4 0 0
vpha ph pb pulse(0 1 50n 10p 10p 100p 30.25n 8)
vphb pb pc pulse(0 1 310n 10p 10p 100p 78.5n 4)
vphc pc 0 pulse(0 1 635n 10p 10p 100p 16.25n 8)
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse 0 0 VDD 0 channel
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(row) v(ph) v(xch.sense) v(xch.mr) v(xch.rch) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n 770n
.control
run
write deadfine.raw
.endc
.end
