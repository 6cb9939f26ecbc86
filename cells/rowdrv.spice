* rowdrv -- row-line driver of klaxon-quench (SKY130, 1.8 V devices)
*
* What it does: buffers the logic output `dead` (a kit standard cell's output)
* onto the row line shared by fifteen neighbouring pixels (crow = 300 fF
* lumped): row follows dead. Two inverters, a lean taper (3 um of gate, then
* 17 um: fanout ~6, then the 300 fF row) so the driver adds little to the
* row's own CV^2 (0.12 pJ over 0.97 pJ at tt).
*
* Ports: dead (in, <= 5 fF load), row (out, 300 fF), VDD, VSS.
* Budget (every corner): 10-90 % of the row edge <= 0.5 ns into 300 fF;
*   energy per event (a rise and a fall) <= 1.3 pJ at tt, <= 1.5 pJ at ff_hot,
*   including the row's CV^2 (1.0 pJ at tt).
* Bench: benches/blocks/rowdrv.cir.
*
* Junction areas: W x 0.29 um extension per finger strip; multi-finger devices
* have the drain on the shared inner strips (nf=6: three drain strips).

.subckt rowdrv dead row VDD VSS
* input inverter: 3.6 fF on dead (tt); 2 um p, 1 um n drive the output
* stage's 17 um of gate (fanout ~6): dead -> row 0.34 ns at ss
Xmp1 db dead VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn1 db dead VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter: 12 um p (six fingers) rises 300 fF 10-90 % in 0.44 ns at
* ss_cold, 0.39 ns at ss_hot (budget 0.5); 5 um n (two fingers) falls it in
* 0.32 ns at ss_hot, 0.27 ns at ss_cold; an event costs 1.09 pJ at tt,
* 1.33 pJ at ff_hot (budget 1.3, 1.5)
Xmp2 row db VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
Xmn2 row db VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
.ends rowdrv
