* core -- the drawn sense, quench and recharge core of klaxon-quench
* (SKY130, 1.8 V devices): the schematic that layout/core.py draws.
*
* What it holds: the anode sense Schmitt trigger, the quench switch MQ with
* its predriver, and the recharge switch MR with its driver and the keeper MK,
* wired on the anode as in the block diagram of the channel's architecture
* (section "Block diagram"). One block a file: the devices and the reason for
* each size are in the three blocks' files.
*
* Ports: anode (the SPAD's anode), sense (to the logic), mr (the recharge
* pulse's first clock, from the logic), ng (MR's gate, out: the re-armed
* definition reads it), hold (the logic's force-off, 0 or VDD: high holds MQ
* on unless mr or ng is high, and switches the keeper off), hr (static, 0 or
* VDD: the sense trigger's second threshold, V_TH+ <= 0.52 V, for SPADs of
* high series resistance; to the sense block alone), VDD, VSS. Internal: pg
* (MQ's gate).
* `mr` also resets the sense trigger (cells/sense.spice: x held high, sense
* low, while mr is high), so the re-arm does not race the clock against the
* trigger's slow recharge of x (the channel's architecture,
* section "Closing the specification (stage 4)").
.include sense.spice
.include quench.spice
.include recharge.spice

.subckt core anode sense mr ng hold hr VDD VSS
xsense anode sense mr hr VDD VSS sense
xquench sense mr ng hold pg anode VDD VSS quench
xrecharge mr pg ng hold anode VDD VSS recharge
.ends core
