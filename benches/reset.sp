* reset: after power-up and reset the channel is armed and counts (rearm_after_reset)
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge; simulated on its extraction in sign-off),
* the row driver, and the hold-off logic as the OpenROAD flow's netlist after
* clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`).
* Fine range, dly 4, wid 1. Four cases in
* one run, each followed by a test photon once the channel should be armed:
*   A  power-up: rst_n low from 0 to 20 ns, a photon held from t = 0 to 100 ps
*      latches the SPAD in the operating point; test photon at 55 ns
*   B  a photon during reset: rst_n low 80-100 ns, photon at 90 ns; test
*      photon at 135 ns
*   C  reset mid-avalanche: photon at 160 ns, rst_n low 160.5-180 ns; test
*      photon at 215 ns
*   D  clock stopped across release: rst_n low 240-260 ns, photon at 255 ns,
*      the clock stopped from 250.5 ns to 270.5 ns; test photon at 310 ns
* Each test photon comes 13 ns or more after the latest time at which the
* channel may re-arm (the release, or the clock's restart, + 22 ns), and each
* case starts after the test photon's event has re-armed (hold-off + 8 ns).
* meas/reset.py prints armed_and_counted = 1 only if no avalanche current
* lasts longer than one dead time, the channel re-arms within one dead time
* of each release (of the clock's restart in case D), and each test photon
* is counted at the row.
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock_gated.inc

vdd VDD 0 {vdd}
vclken clken 0 pwl(0 {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd})
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd} 80n {vdd} 80.05n 0 100n 0 100.05n {vdd} 160.5n {vdd} 160.55n 0 180n 0 180.05n {vdd} 240n {vdd} 240.05n 0 260n 0 260.05n {vdd})
vph ph 0 pwl(0 1 100p 1 110p 0
+ 55n 0 55.01n 1 55.1n 1 55.11n 0
+ 90n 0 90.01n 1 90.1n 1 90.11n 0
+ 135n 0 135.01n 1 135.1n 1 135.11n 0
+ 160n 0 160.01n 1 160.1n 1 160.11n 0
+ 215n 0 215.01n 1 215.1n 1 215.11n 0
+ 255n 0 255.01n 1 255.1n 1 255.11n 0
+ 310n 0 310.01n 1 310.1n 1 310.11n 0)
vcoarse coarse 0 0
vdly0 dly0 0 0
vdly1 dly1 0 0
vdly2 dly2 0 {vdd}
vdly3 dly3 0 0
vdly4 dly4 0 0
vwid0 wid0 0 {vdd}
vwid1 wid1 0 0
vwid2 wid2 0 0
vwid3 wid3 0 0
vwid4 wid4 0 0
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse 0 0 VDD 0 channel
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(row) v(rst_n) v(clken) v(ph) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n 340n
.control
run
write reset.raw
.endc
.end
