* recharge: recharge pulse start to 90 % of the excess bias (recharge_time)
* The drawn core (sense, quench, recharge: cells/core.spice) on the bench
* SPAD. A first recharge pulse (0.2-1.2 ns) arms it from whichever state the
* quench loop (a latch) took at power-up. A photon at 3 ns avalanches and the
* quench holds the anode at VDD; the recharge pulse mr
* (2 ns, one clock, as the logic gives it) starts at 10 ns. The row's figure is
* the time from mr at VDD/2 until the anode is back below 0.1 vex (0.12 V:
* 90 % of the excess bias restored).
.include ../cells/core.spice
.include common/spad.inc

vdd VDD 0 {vdd}
vmr mr 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
vph ph 0 pwl(0 0 3n 0 3.01n 1 3.1n 1 3.11n 0)
xcore anode sense mr ng VDD 0 core

.tran 1p 20n
.meas tran t_mr when v(mr)={vdd/2} rise=1 td=5n
.meas tran t_armed when v(anode)={0.1*vex} fall=1 td=5n
.meas tran time_ns param='(t_armed-t_mr)*1e9'
.meas tran anode_end_v find v(anode) at=19n
.meas tran sense_end_v find v(sense) at=19n
.end
