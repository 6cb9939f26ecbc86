* reset: after power-up and reset the channel is armed and counts (rearm_after_reset)
* The whole channel on transistors, fine range, dly 4, wid 1. Four cases in
* one run, each followed by a test photon once the channel should be armed:
*   A  power-up: rst_n low from 0 to 30 ns, a photon held from t = 0 to 100 ps latches the
*      SPAD in the operating point; test photon at 80 ns
*   B  a photon during reset: rst_n low 120-160 ns, photon at 135 ns; test
*      photon at 210 ns
*   C  reset mid-avalanche: photon at 250 ns, rst_n low 250.5-290 ns; test
*      photon at 340 ns
*   D  clock stopped across release: rst_n low 360-400 ns, photon at 395 ns,
*      the clock stopped from 390.5 ns to 410.5 ns; test photon at 470 ns
* meas/reset.py prints armed_and_counted = 1 only if no avalanche current
* lasts longer than one dead time, the channel re-arms within one dead time
* of each release (of the clock's restart in case D), and each test photon
* is counted at the row.
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock_gated.inc

vdd VDD 0 {vdd}
vclken clken 0 pwl(0 {vdd} 390.5n {vdd} 390.55n 0 410.5n 0 410.55n {vdd})
vrst rst_n 0 pwl(0 0 30n 0 30.05n {vdd} 120n {vdd} 120.05n 0 160n 0 160.05n {vdd} 250.5n {vdd} 250.55n 0 290n 0 290.05n {vdd} 360n {vdd} 360.05n 0 400n 0 400.05n {vdd})
vph ph 0 pwl(0 1 100p 1 110p 0
+ 80n 0 80.01n 1 80.1n 1 80.11n 0
+ 135n 0 135.01n 1 135.1n 1 135.11n 0
+ 210n 0 210.01n 1 210.1n 1 210.11n 0
+ 250n 0 250.01n 1 250.1n 1 250.11n 0
+ 340n 0 340.01n 1 340.1n 1 340.11n 0
+ 395n 0 395.01n 1 395.1n 1 395.11n 0
+ 470n 0 470.01n 1 470.1n 1 470.11n 0)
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
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse VDD 0 channel
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(row) v(rst_n) v(clken) v(ph) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n 500n
.control
run
write reset.raw
.endc
.end
