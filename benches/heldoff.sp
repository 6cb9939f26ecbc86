* heldoff: 1.8 V supply current held off (`off` high) against armed, the clock running
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (simulated on its extraction in sign-off), the row driver, and the
* hold-off logic as the OpenROAD flow's netlist after clock-tree synthesis
* (build/holdoff_cts/holdoff.spice, `make flow-netlist`). The channel's
* architecture, section "Force-off input `off` (stage 5)", held off, idle;
* the design review, row T5: held off, the main gate must close (sense high
* with armed_q = 0 would keep it open, ~170 uA) and the keeper is switched
* off, so the budget is the armed idle current + 0.5 uA.
* Reset is released at 10 ns; codes as idle.sp (fine, dly 9, wid 1). Both
* figures are mean VDD currents from a transient (an operating point can
* leave latches undecided), each over 60 ns (30 clock periods):
*   idle_ua   armed, 45-105 ns (after the power-up hold-off: the anode comes
*             up at VDD, so the released channel runs one hold-off first)
*   held_ua   `off` high from 106 ns (50 ps edge), 135-195 ns: 29 ns for
*             `off` to pass the synchroniser (two gated edges), MQ to lift
*             the anode and the gate to close
* held_minus_idle_ua is held_ua - idle_ua, or 1000 (a fail) unless the run
* was in the states it claims: the anode below 0.1 vex at 104 ns and above
* VDD - 0.1 V at 194 ns, the row below VDD/2 at both.
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
voff off 0 pwl(0 0 106n 0 106.05n {vdd})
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
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off VDD 0 channel
crow row 0 {crow}
* The corner's levels, as nodes for the control block's tests
vlarm larm 0 {0.1*vex}
vltop ltop 0 {vdd-0.1}
vlhalf lhalf 0 {vdd/2}

.save v(anode) v(row) v(off) i(vdd) v(larm) v(ltop) v(lhalf)
.tran 0.5n 195n
.control
run
meas tran iidle avg i(vdd) from=45n to=105n
meas tran iheld avg i(vdd) from=135n to=195n
meas tran an_idle find v(anode) at=104n
meas tran an_held find v(anode) at=194n
meas tran row_idle find v(row) at=104n
meas tran row_held find v(row) at=194n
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
