* sense -- anode sense Schmitt trigger of klaxon-quench (SKY130, 1.8 V devices)
*
* What it does: turns the SPAD anode voltage into the logic signal `sense`
* (high while an avalanche has raised the anode). Skewed, not a 6-T Schmitt:
* one strong input NMOS (mn1) pulls node x down against a weak PMOS stack
* (mp1, mp2); two feedback devices give the hysteresis:
*   mph  (gate sense) adds a fixed pull-up on x while armed, which sets V_TH+
*        at n-current = mph + stack current; it turns off once sense rises
*        (regenerative, and V_TH+ tracks VDD and the p corner, which offsets
*        the NMOS threshold's spread);
*   mp3  (gate x) pulls the stack's middle node px down once x is low, which
*        starves mp2 and sets V_TH- by the mp1 : mp3 ratio.
* Output inverter mpo/mno drives `sense`. No static current with the anode at
* 0 V (mn1 off) or at VDD (mp1, mp2 and mph off): leakage only, 0.7 nA at tt
* and 161 nA at ff_hot with the anode at 0 V (37 nA with it at VDD: mpr's
* off-leakage, 3.7 nA before mpr).
* Re-arm reset (the channel's architecture, section "Closing the
* specification (stage 4)", re-arm race):
* while `mr` is high, mpr pulls x high and the footer mnf cuts mn1 from VSS, so
* `sense` is low during `mr` whatever the anode does (a photon under MR holds it
* at 0.1-0.35 V; at mr's start it is still at VDD), and the trigger starts
* from its low state when `mr` ends. It replaces a race of x's weak pull-up
* (mp1, mp2) against the clock: sense fell only 0.33 ns before mr ended at
* ss_cold. The added devices sit on x, on mn1's source and on mr: none on the
* anode (Cin unchanged, 7.5 fF at tt).
*
* Ports: anode (input, SPAD anode), sense (output), mr (input, the recharge
* pulse's first clock: high resets the trigger), VDD, VSS.
* Budget (every corner, over mismatch): V_TH+ 0.55-0.85 V; V_TH- >= 0.25 V;
*   hysteresis >= 0.2 V; delay anode crossing V_TH+ -> sense at VDD/2 <= 0.3 ns
*   with 5 fF on sense; Cin <= 10 fF; no static current at anode 0 V or VDD.
*   (All met with mr low at the five corners and over 30 samples at ss_cold:
*   signoff sim signoff/channel.toml blocksense, 2026-12-23.)
* Bench: benches/blocks/sense.cir.
*
* Junction areas: W x 0.29 um diffusion extension; for nf = 2 the drain is the
* shared middle strip (one strip of W/nf), the sources the two outer strips.

.subckt sense anode sense mr VDD VSS
* input NMOS: wide enough to discharge x quickly just above V_TH+ (anode
* through V_TH+ -> sense 0.22 ns at tt, 0.26 ns at ss_cold, with mnf below
* it; 0.19 and 0.24 ns before the footer); two fingers
* halve its drain junction on x; one device (no m=) for matching
Xmn1 x anode xs VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* re-arm reset (mr high): the footer mnf cuts mn1 off from VSS and mpr pulls x
* high, so sense is low during mr whatever the anode does, and the trigger
* starts from its low state when mr ends. Nothing of it is on the anode.
* mnf: mn1's width, two fingers (1.5 um, mn1's height in the layout). In series
* it slows the trip a little: delay 0.216 ns at tt, 0.263 ns at ss_cold (0.194,
* 0.236 ns without it), 0.289 ns at the worst of 30 samples at ss_cold (budget
* 0.3); W=4 bought 5 ps at ss_cold, not worth the gate on mrb
Xmnf xs mrb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* mpr: with mnf off it charges x alone: mr at VDD/2 -> sense at VDD/2 with the
* anode held at VDD 0.20 ns at tt, 0.30 ns at ss_cold (0.33 ns at the worst of
* 30 samples); W=0.42 took 0.52 ns at ss_cold; its drain is all it adds to x
Xmpr x mrb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mr inverter: mrb drives mnf's 3 um and mpr's 0.84 um of gate; 1 um each way
* (0.5 um n with W=0.42 mpr was part of the 0.52 ns above)
Xmpi mrb mr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmni mrb mr VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up stack: L=0.56 top device keeps its current (and V_TH-) low,
* its 0.47 um2 gate keeps V_TH-'s mismatch sigma at 12 mV (tt), 15 mV
* (ss_cold); 0.84 um still recharges x (anode at 0.1 V -> x at VDD/2) in
* 0.44 ns at tt, 0.81 ns at ss_cold
Xmp1 px anode VDD VDD sky130_fd_pr__pfet_01v8 L=0.56 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower device of the stack, the one that mp3 starves: mp1's width, minimum
* L for the least gate on the anode
Xmp2 x anode px VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* V_TH- feedback: 1.8 um against mp1 (0.84/0.56) sets V_TH- 0.29 V (ss_cold;
* 0.26 V at worst over mismatch) .. 0.44 V (ff_hot)
Xmp3 VSS x px VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* V_TH+ feedback: minimum width, L=0.4 gives the current (15 uA at tt at the
* trip, 9 uA ss_hot .. 24 uA sf_cold) that lifts V_TH+ to 0.75 V (0.73 V at
* ff_hot for hysteresis there, 0.78 V at ss_cold under the 0.85 V cap)
Xmph x sense VDD VDD sky130_fd_pr__pfet_01v8 L=0.4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: 1.5 um p rises sense (5 fF) 10-90 % in 79 ps at tt, 91 ps
* at ss_cold; small gate keeps x light
Xmpo sense x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 0.5 um n: sense's fall (re-arm) is not timed; small gate keeps x light
Xmno sense x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends sense
