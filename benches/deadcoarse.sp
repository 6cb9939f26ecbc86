* deadcoarse: coarse-range dead time, onset to re-armed
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge; simulated on its extraction in sign-off),
* the row driver, and the hold-off logic as the OpenROAD flow's netlist after
* clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`).
* Coarse step = 8 clocks = 16 ns.
*   d4w1  from 47 ns, 4 photons every 100.5 ns (50 clocks + 500 ps): phases
*         1.0, 1.5, 0, 0.5 ns against the clock (dead_time_coarse_d4: 80 to 88 ns)
*   d31w1 from 456 ns, 2 photons every 525 ns (262 clocks + 1 ns): phases 0
*         and 1 ns (dead_time_coarse_d31: 512 to 520 ns); the second comes
*         5 ns after the row's upper bound, and the run ends 19 ns after it
* A quench loop that came up set at power-up gives one hold-off after reset:
* the channel leaves reset in the fine range (d4w1, 10 ns), so that hold-off
* ends by about 30 ns, and the codes change to coarse d4w1 at 37 ns, then to
* coarse d31w1 at 445 ns, each in a quiet gap. meas/dead.py prints one
* d<dly>w<wid>_ns line per event.
* sense, mr and rch are saved too: meas/compare_crossings.py compares their
* crossings between two solver settings (the device-bypass check, issue 11).
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vcoarse coarse 0 pwl(0 0 37n 0 37.05n {vdd})
vdly0 dly0 0 pwl(0 0 445n 0 445.05n {vdd})
vdly1 dly1 0 pwl(0 0 445n 0 445.05n {vdd})
vdly2 dly2 0 {vdd}
vdly3 dly3 0 pwl(0 0 445n 0 445.05n {vdd})
vdly4 dly4 0 pwl(0 0 445n 0 445.05n {vdd})
vwid0 wid0 0 {vdd}
vwid1 wid1 0 0
vwid2 wid2 0 0
vwid3 wid3 0 0
vwid4 wid4 0 0
vpha ph pb pulse(0 1 47n 10p 10p 100p 100.5n 4)
vphb pb 0 pulse(0 1 456n 10p 10p 100p 525n 2)
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse 0 0 VDD 0 channel
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(row) v(ph) v(xch.sense) v(xch.mr) v(xch.rch) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n 1520n
.control
run
write deadcoarse.raw
.endc
.end
