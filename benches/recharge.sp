* recharge: recharge pulse start to 90 % of the excess bias (recharge_time),
* the re-arm margin, a cut mr, and a photon under MR
* Three copies of the drawn core (sense, quench, recharge: cells/core.spice),
* each on its own bench SPAD, in one run (signoff puts the extraction in each):
*
* 1. xcore, the row's case. A first recharge pulse (0.2-1.2 ns) arms it from
*    whichever state the quench loop (a latch) took at power-up. A photon at
*    3 ns avalanches and the quench holds the anode at VDD; the recharge pulse
*    mr (2 ns, one clock, as the logic gives it) starts at 10 ns. time_ns: mr
*    at VDD/2 until the anode is back below 0.1 vex (0.12 V: 90 % of the excess
*    bias restored). margin_ns, the re-arm margin: mr falling through VDD/2 less
*    sense falling through VDD/2 (`mr` resets the trigger, so sense falls in
*    the first few hundred ps of mr); if sense is not low when mr ends, it is
*    printed as -1000 (the row fails).
* 2. xcut: the same with mr cut to 1.0 ns (10.0-11.0 ns at VDD/2). It must still
*    re-arm: cut_anode_max_v, the anode's highest level from 11.3 ns (MR's gate
*    down, 0.25 ns after mr) to the end at 20 ns, below 0.12 V; a sense that
*    rose again would turn MQ on and take the anode to VDD, so this one figure
*    reads anode, sense and "stays armed" together (cut_sense_max_v is printed
*    beside it).
* 3. xund: a photon under MR: mr 10-12 ns, a photon at 11 ns, while MR is on
*    (it holds the anode at 1.2 V x R_MR/(rbrk + R_MR) with sense held low by
*    the reset). When mr ends the avalanche must be quenched as a new event:
*    under_quench_ns, mr falling through VDD/2 until the anode reaches vex
*    (sense high, MQ on). If the anode does not end at vex and sense high, it
*    is printed as 1000 (the row fails). under_mr_v, the anode under MR
*    0.8 ns after the photon, is printed. The rows on it run at ss_hot with
*    rbrk 1 and 2 kohm (--at rbrk=1000,2000); at the other corners and at
*    2 kohm it runs along and is printed.
* Step: 2 ps (ngspice takes the print step as its largest step): three cores
* at 1 ps took 10 s a run at ss_cold, 5.6 s at 2 ps (one core at 1 ps, the
* deck before this change: 3.6 s); recharge_time moved by 0.2 ps.
.include ../cells/core.spice
.include common/spad.inc

vdd VDD 0 {vdd}
* the sense threshold mode `hr` (static): hrv = 0 here, the specification's
* rows; signoff's `at = { hrv = [1] }` (after this line in the run) sets it
* high for the high-resistance rows of signoff/channel.toml
.param hrv=0
vhr hr 0 {hrv*vdd}
vmr mr 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
vph ph 0 pwl(0 0 3n 0 3.01n 1 3.1n 1 3.11n 0)
* hold (core's force-off port) tied low in all three: not held off here
xcore anode sense mr ng 0 hr VDD 0 core

* 2: mr cut to 1.0 ns, its own SPAD (the model spad_bench of common/spad.inc)
vmrc mrc 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
vphc phc 0 pwl(0 0 3n 0 3.01n 1 3.1n 1 3.11n 0)
vspadc cath csc 0
nspadc csc anodec phc spad_bench
ccjc cath anodec {cj}
xcut anodec sensec mrc ngc 0 hr VDD 0 core

* 3: a photon under MR at 11 ns, its own SPAD
vphu phu 0 pwl(0 0 3n 0 3.01n 1 3.1n 1 3.11n 0 11n 0 11.01n 1 11.1n 1 11.11n 0)
vspadu cath csu 0
nspadu csu anodeu phu spad_bench
ccju cath anodeu {cj}
xund anodeu senseu mr ngu 0 hr VDD 0 core

.save v(mr) v(anode) v(sense) v(mrc) v(anodec) v(sensec) v(anodeu) v(senseu)
.tran 2p 20n
.meas tran t_mr when v(mr)={vdd/2} rise=1 td=5n
.meas tran t_armed when v(anode)={0.1*vex} fall=1 td=5n
.meas tran time_ns param='(t_armed-t_mr)*1e9'
.meas tran anode_end_v find v(anode) at=19n
.meas tran sense_end_v find v(sense) at=19n
* 1: the re-arm margin
.meas tran t_mr_end when v(mr)={vdd/2} fall=1 td=5n
.meas tran t_sense_fall when v(sense)={vdd/2} fall=1 td=5n
.meas tran sense_mr_end_v find v(sense) when v(mr)={vdd/2} fall=1 td=5n
.meas tran margin_ns param='sense_mr_end_v < 0.5*vdd ? (t_mr_end-t_sense_fall)*1e9 : -1000'
* 2: mr cut to 1.0 ns
.meas tran cut_anode_max_v max v(anodec) from=11.3n to=20n
.meas tran cut_sense_max_v max v(sensec) from=11.3n to=20n
* 3: a photon under MR
.meas tran under_mr_v find v(anodeu) at=11.8n
.meas tran t_under_vex when v(anodeu)={vex} rise=1 td=11n
.meas tran under_end_v find v(anodeu) at=19n
.meas tran under_sense_end_v find v(senseu) at=19n
.meas tran under_quench_ns param='(under_end_v > vex-0.05 && under_sense_end_v > 0.5*vdd) ? (t_under_vex-t_mr_end)*1e9 : 1000'
.end
