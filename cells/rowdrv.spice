* rowdrv -- row-line driver of klaxon-quench (SKY130, 1.8 V devices)
*
* What it does: buffers the logic output `dead` (a kit standard cell's output)
* onto the row line shared by fifteen neighbouring pixels (crow = 300 fF
* lumped): row follows dead. Two inverters, a lean taper (4 um of gate, then
* 20 um: fanout ~5, then the 300 fF row) so the driver adds little to the
* row's own CV^2 (0.15 pJ over 0.97 pJ at tt). The falling edge is the one
* that times the channel's re-arm (row below VDD/2 is its last part in
* deadmin), so the taper is skewed for it (stage 6).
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
* input inverter: 3 um p, 1 um n drive the output stage's 20 um of gate
* (fanout ~5); the 3 um p (2 um before stage 6) rises db, the output n's
* gate, so row falls sooner: dead -> row falling 0.19 ns at tt, 0.25 ns at
* ss (0.26, 0.34 ns with 2 um p and 5 um n); 4.9 fF on dead at tt, 5.0 at
* ff_hot with dead low (the budget's 5 fF)
Xmp1 db dead VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xmn1 db dead VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter: 12 um p (six fingers) rises 300 fF 10-90 % in 0.44 ns at
* ss_cold, 0.40 ns at ss_hot (budget 0.5); 8 um n (four fingers; 5 um before
* stage 6) falls it in 0.21 ns at ss_hot, 0.18 ns at ss_cold; an event costs
* 1.12 pJ at tt, 1.36 pJ at ff_hot (budget 1.3, 1.5). With 2 um p and 5 um n
* the channel's shortest fine dead time read 8.045 ns at tt on the stage 6
* core (deadmin; the specification's 8), 7.991 ns with these sizes.
* (signoff sim signoff/channel.toml blockrowdrv --corner <five>, deadmin
* --corner tt, 2026-12-24)
Xmp2 row db VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
Xmn2 row db VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends rowdrv
