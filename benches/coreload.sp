* coreload: the anode's capacitance on the core alone, armed (no SPAD)
* The drawn core (cells/core.spice; signoff puts its extraction here: the
* devices and the extracted wiring) with mr low: sense low, pg high (MQ off),
* ng low (MR off), the keeper on. A source holds the anode at 0 V, then ramps
* it to the excess bias vex in 0.5 ns, the avalanche's own rate (0.6 mA into
* the ~250 fF of SPAD and front end). The charge it delivers over the ramp,
* over vex, is the anode's capacitance as the avalanche sees it, the sense
* input's Miller charge included (sense trips during the ramp; a 0.05 ns ramp,
* before it trips, reads about 2.5 fF less at tt). The ramp ends before the
* quench loop turns MQ on: pg_end_v, MQ's gate at the ramp's end, must still be
* near VDD. The keeper's current (under 2 uA) adds under 1 fC of 30.
.include ../cells/core.spice

vdd VDD 0 {vdd}
vmr mr 0 0
va anode 0 pwl(0 0 2n 0 2.5n {vex} 4n {vex})
* hold (core's force-off port) tied low: not held off here
xcore anode sense mr ng 0 0 VDD 0 core

.tran 0.5p 4n
.meas tran q_anode integ i(va) from=2n to=2.5n
.meas tran anode_cap_ff param='-q_anode/vex*1e15'
.meas tran pg_end_v find v(xcore.pg) at=2.5n
.meas tran sense_end_v find v(sense) at=2.5n
.end
