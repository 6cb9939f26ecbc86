* frontend: the analog part of one channel -- the drawn core (anode sense,
* quench, recharge with the keeper: cells/core.spice) and the row driver --
* wired as in the block diagram of the channel's architecture (section "Block
* diagram"). The hold-off logic closes the loop one level up (channel.spice,
* or channel_cosim.spice with the logic through d_cosim).
*
* Ports: anode (to the SPAD), sense (to the logic), mr (recharge pulse from the
* logic), dead (row request from the logic), hold (force-off
* from the logic: holds MQ on and the keeper off), hr (static: the sense
* trigger's second threshold, V_TH+ <= 0.52 V, for high-resistance SPADs),
* row (the row line), VDD, VSS.
* Internal: ng (MR's gate, a port of the core: the re-armed definition reads it).
.include core.spice
.include rowdrv.spice

.subckt frontend anode sense mr dead hold hr row VDD VSS
xcore anode sense mr ng hold hr VDD VSS core
xrowdrv dead row VDD VSS rowdrv
.ends frontend
