* quench: avalanche onset to the anode at the excess bias (quench_time)
* The drawn core (sense, quench, recharge: cells/core.spice; signoff puts its
* extraction in place of the schematic) on the bench SPAD, armed (anode held at 0 V by the keeper); no logic: a first recharge
* pulse mr of one clock (0.2-2.2 ns, as the logic gives it) arms it from
* whichever state the quench loop took at power-up (it is a latch: sense high
* keeps MQ on). A photon at 4 ns latches the avalanche; onset is the SPAD
* current rising through ilatch; the row's figure is the time from onset until
* the anode reaches vex (the SPAD then sits below its latch point and the
* quench holds it there). The quench time of an unarmed start (anode not back
* below 0.1 vex when the photon comes) would be short and false: armed_v, the
* anode just before the photon, is printed, and if it is not below 0.1 vex
* time_ns is printed as 1000 ns, so the row fails there.
.include ../cells/core.spice
.include common/spad.inc

vdd VDD 0 {vdd}
vmr mr 0 pwl(0 0 0.2n 0 0.25n {vdd} 2.2n {vdd} 2.25n 0)
vph ph 0 pwl(0 0 4n 0 4.01n 1 4.1n 1 4.11n 0)
* hold (core's force-off port) tied low: not held off here
xcore anode sense mr ng 0 0 VDD 0 core

.tran 1p 13n
.meas tran armed_v find v(anode) at=3.99n
.meas tran t_onset when i(vspad)={ilatch} rise=1 td=3.5n
.meas tran t_vex when v(anode)={vex} rise=1 td=3.5n
.meas tran time_ns param='armed_v < 0.1*vex ? (t_vex-t_onset)*1e9 : 1000'
.meas tran anode_end_v find v(anode) at=12n
.meas tran sense_end_v find v(sense) at=12n
.end
