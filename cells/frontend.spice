* frontend: the analog part of one channel -- anode sense, quench, recharge
* (with the keeper) and the row driver -- wired as in architecture.md's block
* diagram. The hold-off logic closes the loop one level up (channel.spice, or
* channel_cosim.spice with the logic through d_cosim).
*
* Ports: anode (to the SPAD), sense (to the logic), mr (recharge pulse from the
* logic), dead (row request from the logic), row (the row line), VDD, VSS.
* Internal: pg (MQ's gate), ng (MR's gate).
.include sense.spice
.include quench.spice
.include recharge.spice
.include rowdrv.spice

.subckt frontend anode sense mr dead row VDD VSS
xsense anode sense VDD VSS sense
xquench sense mr ng pg anode VDD VSS quench
xrecharge mr pg ng anode VDD VSS recharge
xrowdrv dead row VDD VSS rowdrv
.ends frontend
