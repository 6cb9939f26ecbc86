* powerup: after a power-up reset the channel makes no count of its own, re-arms and counts (powerup_false_counts, powerup_rearm, powerup_counted)
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge; simulated on its extraction in sign-off),
* the row driver, and the hold-off logic as the OpenROAD flow's netlist after
* clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`).
* Fine range, dly 4, wid 1 (hold-off 10 ns); `off` and `hr` low.
* A power-up from nothing: no .ic; VDD, rst_n and the cathode are at 0 V at
* t = 0 (the code pins and the bench clock's own supply are DC sources at
* {vdd}, as in the other decks), so the operating point has the channel
* unpowered and each latch (the quench loop, the logic's flops) takes the
* state that the supply's ramp gives it. VDD ramps from 0 V to {vdd} over
* 2 ns from t = 0, with rst_n low (0 V) and the clock running. The SPAD is
* not latched (no photon at t = 0): its cathode stays at 0 V until VDD is
* up, then ramps to {vcath} from 4 ns to 54 ns. On the way cj carries about
* 40 uA into the anode, and the model's cathode capacitance cc (300 fF)
* about 80 uA through vspad (cc x vcath / 50 ns: 79.2 uA at tt, 83 uA at
* 13.81 V), under ilatch: the ramp makes no onset, where a faster one would.
* rst_n is released (50 ps edge) at 62.4 ns, 1.4 ns after the bench clock's
* rising edge at 61 ns (edges at 1, 3, 5 ... ns): about midway between two
* rising edges of the reset synchroniser's own clock (rclk, inside the
* logic: 0.36 ns after the bench's edge at tt, 0.60 ns at ss_cold), so that
* the release is clear of its flops' recovery and removal windows. (Released
* at 61.7 ns, the rclk edge at ss_cold came 0.13 ns before it and still took
* it: docs/failures.md.) One test photon at 101 ns, 38.6 ns after the
* release; the run ends 30 ns after it.
* meas/powerup.py prints false_counts (counted row pulses after the release
* with no avalanche onset within 3 ns before their rise, plus one if the
* reset's own row pulse runs on past the release + 3 clocks + 2 ns), rearm_ns
* (the release to armed) and counted (the test photon counted at the row).
.include ../cells/channel.spice
.include common/spad_device.inc
.include common/clock.inc

vdd VDD 0 pwl(0 0 2n {vdd})
vcath cath 0 pwl(0 0 4n 0 54n {vcath})
vrst rst_n 0 pwl(0 0 62.4n 0 62.45n {vdd})
vph ph 0 pwl(0 0 101n 0 101.01n 1 101.1n 1 101.11n 0)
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

.save v(anode) i(vspad) v(xch.xfe.ng) v(row) v(rst_n) v(ph) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(wid0) v(wid1) v(wid2) v(wid3) v(wid4) v(coarse)
.tran 0.5n 131n
.control
run
write powerup.raw
.endc
.end
