* offgate: the force-off input `off` on the whole channel: its timing at
* eight clock phases, the held-off stretch and an `off` rise in an event
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge, the hold port; simulated on its extraction
* in sign-off), the row driver, and the hold-off logic as the OpenROAD flow's
* netlist after clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make
* flow-netlist`). The channel's architecture, section "Force-off input `off`
* (stage 5)"; the design review, rows T1 and T5.
*
* Codes: fine, dly 4, wid 1 (a 10 ns hold-off). Small enough for short
* events; 4 rather than 1 or 2 so that the `off` rise of case C, 5 ns after
* its photon, comes after E0 (at most ~4.5 ns after the onset) at every
* corner and its hold (the second gated edge after `off`, at most ~4.5 ns
* later) before rch rises (8 ns after E0): so the event's recharge must wait.
* Clock: rising edges near 1 + 2k ns (common/clock.inc). `off` edges take
* 50 ps (through VDD/2 25 ps after the times below). Photons at the times
* below (100 ps pulses).
*   R  `off` high from the start, reset released at 6 ns with `off` high
*      (reset wins: the channel stays held, with no power-up hold-off), `off`
*      falls at 16.0 ns: the first re-arm is the off-recharge.
*   A  six windows of `off`, high 9.25 ns (the quench limit, 9 ns, and a
*      margin), low 9.0 ns (the re-arm limit, 8.5 ns, and a margin): rises
*      at 25.00, 43.25, 61.50, 81.75, 100.00, 118.25 ns, falls 9.25 ns
*      later, a 0.25 ns step of phase against the clock from window to
*      window. Window 2 (61.50-72.75 ns) is 2 ns longer (one whole clock, so
*      the phases stay) and holds a photon at 71.50 ns, 10 ns into it, in the
*      held stretch: no avalanche, no count.
*   C  a photon at 136.50 ns in the armed gap 9 ns after the last window
*      (counted); `off` rises at 141.50 ns, in its hold-off: its row pulse
*      runs to its end, its mr is held back and the anode stays at VDD; a
*      photon at 154.00 ns, held after the event (no count); `off` falls at
*      157.75 ns: the held-back recharge.
*   D  the final photon at 166.75 ns, 9 ns after that fall: counted and
*      re-armed by the run's end (186 ns): no lock-up.
* The eight falls (R, A, C) come at eight phases against the clock, 0 to
* 1.75 ns by 0.25 ns; the seven rises (A, C) at seven.
* meas/offgate.py prints off_to_quenched_ns, on_to_armed_ns, off_phases,
* counted_missed, counted_outside, lockups, held_recharges, cut_rows,
* events_under_off, long_rows and unheld_windows (its docstring defines
* them).
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vrst rst_n 0 pwl(0 0 6n 0 6.05n {vdd})
voff off 0 pwl(0 {vdd} 16n {vdd} 16.05n 0
+ 25n 0 25.05n {vdd} 34.25n {vdd} 34.3n 0
+ 43.25n 0 43.3n {vdd} 52.5n {vdd} 52.55n 0
+ 61.5n 0 61.55n {vdd} 72.75n {vdd} 72.8n 0
+ 81.75n 0 81.8n {vdd} 91n {vdd} 91.05n 0
+ 100n 0 100.05n {vdd} 109.25n {vdd} 109.3n 0
+ 118.25n 0 118.3n {vdd} 127.5n {vdd} 127.55n 0
+ 141.5n 0 141.55n {vdd} 157.75n {vdd} 157.8n 0)
vph ph 0 pwl(0 0
+ 71.5n 0 71.51n 1 71.6n 1 71.61n 0
+ 136.5n 0 136.51n 1 136.6n 1 136.61n 0
+ 154n 0 154.01n 1 154.1n 1 154.11n 0
+ 166.75n 0 166.76n 1 166.85n 1 166.86n 0)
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
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off 0 VDD 0 channel
crow row 0 {crow}

.save v(anode) i(vspad) v(xch.xfe.ng) v(xch.hold) v(xch.mr) v(row) v(off) v(clk) v(ph) v(rst_n) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n 186n
.control
run
write offgate.raw
.endc
.end
