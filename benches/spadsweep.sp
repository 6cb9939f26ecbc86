* spadsweep: which SPADs the channel serves (the datasheet's sweep of the
* bench SPAD's series resistance rbrk and junction capacitance cj; no row
* names this bench: run it with signoff sim --at rbrk=... or --at cj=...).
* The drawn core (cells/core.spice; signoff puts its extraction in place of
* the schematic) on the bench SPAD, with mr from sources as the logic gives
* it: a first recharge pulse of one clock (0.2-2.2 ns) arms the core; a photon
* at 4 ns; a recharge pulse of one clock at 16 ns (about where a d4w1 hold-off
* puts it); a second photon at 24 ns. meas/spadsweep.py prints whether the
* first avalanche was detected (sense high), its quench time, the anode's
* peak, the SPAD charge, the recharge time, whether the core was re-armed
* before the second photon, and whether that photon was detected too.
.include ../cells/core.spice
.include common/spad.inc

vdd VDD 0 {vdd}
* the sense threshold mode `hr` (static): hrv = 0 here, the specification's
* rows; signoff's `at = { hrv = [1] }` (after this line in the run) sets it
* high for the high-resistance rows of signoff/channel.toml
.param hrv=0
vhr hr 0 {hrv*vdd}
vmr mr 0 pwl(0 0 0.2n 0 0.25n {vdd} 2.2n {vdd} 2.25n 0 16n 0 16.05n {vdd} 18n {vdd} 18.05n 0)
vph ph 0 pwl(0 0 4n 0 4.01n 1 4.1n 1 4.11n 0 24n 0 24.01n 1 24.1n 1 24.11n 0)
* hold (core's force-off port) tied low: not held off here
xcore anode sense mr ng 0 hr VDD 0 core

.save v(anode) v(sense) v(mr) v(ng) i(vspad)
.tran 2p 34n
.control
run
write spadsweep.raw
.endc
.end
