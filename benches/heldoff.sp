* heldoff: 1.8 V supply current held off (`off` high) against armed, the clock running
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (simulated on its extraction in sign-off), the row driver, and the
* hold-off logic as the OpenROAD flow's netlist after clock-tree synthesis
* (build/holdoff_cts/holdoff.spice, `make flow-netlist`). The channel's
* architecture, section "Force-off input `off` (stage 5)", held off, idle;
* the design review, row T5: held off, the main gate must close (sense high
* with armed_q = 0 would keep it open, ~170 uA) and the keeper is switched
* off, so the budget is the armed idle current + 0.5 uA.
* Codes as idle.sp (fine, dly 9, wid 1). `off` is high from the start and
* reset is released at 6 ns with it (reset wins: held, so no power-up
* hold-off runs); `off` falls at 10 ns and the off-recharge arms the
* channel. Both figures are mean VDD currents from a transient (an operating
* point can leave latches undecided), each over 60 ns (30 clock periods):
*   idle_ua   armed, 100-160 ns. The armed current settles for some 90 ns
*             after a recharge: a 300 ns run at tt with `off` rising at 200 ns
*             gave 3.88 uA over 50-70 ns, 3.33 over 90-110 and 3.29 over
*             170-190 (the first deck of this bench, averaging 45-105 ns,
*             read 0.37 uA high and so held - idle 0.19 uA low)
*   held_ua   `off` high from 161 ns (50 ps edge), 215-275 ns: the same run
*             gave 3.68 uA over 210-230 ns after the rise, 3.51 over 230-250
*             and 3.45 over 270-290, so this stretch reads a little high
* held_minus_idle_ua is held_ua - idle_ua, or 1000 (a fail) unless the run
* was in the states it claims: the anode below 0.1 vex at 159 ns and above
* VDD - 0.1 V at 274 ns, the row below VDD/2 at both.
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vrst rst_n 0 pwl(0 0 6n 0 6.05n {vdd})
voff off 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 161n 0 161.05n {vdd})
vph ph 0 0
vcoarse coarse 0 0
vdly0 dly0 0 {vdd}
vdly1 dly1 0 0
vdly2 dly2 0 0
vdly3 dly3 0 {vdd}
vdly4 dly4 0 0
vwid0 wid0 0 {vdd}
vwid1 wid1 0 0
vwid2 wid2 0 0
vwid3 wid3 0 0
vwid4 wid4 0 0
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off 0 VDD 0 channel
crow row 0 {crow}
* The corner's levels, as nodes for the control block's tests
vlarm larm 0 {0.1*vex}
vltop ltop 0 {vdd-0.1}
vlhalf lhalf 0 {vdd/2}

.save v(anode) v(row) v(off) i(vdd) v(larm) v(ltop) v(lhalf)
.tran 0.5n 275n
.control
run
meas tran iidle avg i(vdd) from=100n to=160n
meas tran iheld avg i(vdd) from=215n to=275n
meas tran an_idle find v(anode) at=159n
meas tran an_held find v(anode) at=274n
meas tran row_idle find v(row) at=159n
meas tran row_held find v(row) at=274n
meas tran l_arm find v(larm) at=1n
meas tran l_top find v(ltop) at=1n
meas tran l_half find v(lhalf) at=1n
let idle_ua = -iidle*1e6
let held_ua = -iheld*1e6
let held_minus_idle_ua = held_ua - idle_ua
if (an_idle ge l_arm) or (an_held le l_top) or (row_idle ge l_half) or (row_held ge l_half)
  let held_minus_idle_ua = 1000
end
let idle_anode_v = an_idle
let held_anode_v = an_held
print idle_ua
print held_ua
print held_minus_idle_ua
print idle_anode_v
print held_anode_v
.endc
.end
