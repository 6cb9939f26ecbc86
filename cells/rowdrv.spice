* rowdrv -- row-line driver of klaxon-quench (SKY130, 1.8 V devices)
*
* What it does: buffers the logic output `dead` (a kit standard cell's output)
* onto the row line shared by fifteen neighbouring pixels (crow = 300 fF
* lumped): row follows dead. Two inverters, a lean taper (fanout ~6 then ~15)
* so the driver adds little to the row's own CV^2.
*
* Ports: dead (in, <= 5 fF load), row (out, 300 fF), VDD, VSS.
* Budget (every corner): 10-90 % of the row edge <= 0.5 ns into 300 fF;
*   energy per event (a rise and a fall) <= 1.3 pJ at tt, <= 1.5 pJ at ff_hot,
*   including the row's CV^2 (1.0 pJ at tt).
* Bench: benches/blocks/rowdrv.cir.
*
* Junction areas: W x 0.29 um extension per finger strip; multi-finger devices
* have the drain on the shared inner strips (nf=4: two drain strips).

.subckt rowdrv dead row VDD VSS
* input inverter: ~3 fF on dead; drives the output stage's ~20 fF gate
Xmp1 db dead VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn1 db dead VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter: 8 um p rises 300 fF 10-90 % in ~0.4 ns at ss 1.62 V;
* 4 um n (nmos ~2x stronger per um) falls it in about the same time
Xmp2 row db VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
Xmn2 row db VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
.ends rowdrv
