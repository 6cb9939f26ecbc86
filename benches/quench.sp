* quench: avalanche onset to the anode at the excess bias (quench_time)
* The sense, quench and recharge blocks on the bench SPAD, armed (anode held at
* 0 V by the keeper); no logic: a first recharge pulse mr (0.2-1.2 ns) arms
* it from whichever state the quench loop took at power-up (it is a latch:
* sense high keeps MQ on). A photon at 3 ns latches the
* avalanche; onset is the SPAD current rising through ilatch; the row's figure
* is the time from onset until the anode reaches vex (the SPAD then sits
* below its latch point and the quench holds it there).
.include ../cells/sense.spice
.include ../cells/quench.spice
.include ../cells/recharge.spice
.include common/spad.inc

vdd VDD 0 {vdd}
vmr mr 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
vph ph 0 pwl(0 0 3n 0 3.01n 1 3.1n 1 3.11n 0)
xsense anode sense VDD 0 sense
xquench sense mr ng pg anode VDD 0 quench
xrecharge mr pg ng anode VDD 0 recharge

.tran 1p 12n
.meas tran t_onset when i(vspad)={ilatch} rise=1 td=2.5n
.meas tran t_vex when v(anode)={vex} rise=1 td=2.5n
.meas tran time_ns param='(t_vex-t_onset)*1e9'
.meas tran anode_end_v find v(anode) at=11n
.meas tran sense_end_v find v(sense) at=11n
.end
