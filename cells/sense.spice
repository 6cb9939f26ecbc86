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
* Second threshold `hr` (the channel's architecture, section "SPADs of the
* Delft thesis's kind, and the row driver drawn (stage 6)"; design review
* T3): a SPAD of rbrk 5.65 kohm stops its own avalanche near an anode of
* 0.635 V, below the hr-low V_TH+. With hr high the headers mhs and mhh cut
* the hr-low pull-ups (the stack and mph) from VDD, and x is pulled up by a
* mirror of a weak-inversion bias (mpb over the diodes mnb, mnb2, switched by
* mnsw): mu1 straight into x in both states, mu2 through mph while sense is
* low. The bias current follows the corner as mn1's current at a fixed gate
* voltage does (0.1 nA at ss_cold, 62 nA at ff_hot), so mn1 trips near
* 0.36-0.43 V at every corner although it is in weak inversion there. Re-arm
* still rests on the `mr` reset (mpr, mnf), never on that pull-up (0.07 nA at
* ss_cold in the low state). Nothing of hr is on the anode: Cin 6.3-7.2 fF
* with hr high, 7.4-7.6 fF with it low (anode at 0 V).
*
* Ports: anode (input, SPAD anode), sense (output), mr (input, the recharge
* pulse's first clock: high resets the trigger), hr (input, static, 0 or
* VDD: high selects the second, lower threshold), VDD, VSS.
* Budget (every corner, over mismatch), hr low: V_TH+ 0.55-0.85 V;
*   V_TH- >= 0.25 V; hysteresis >= 0.2 V; delay anode crossing V_TH+ ->
*   sense at VDD/2 <= 0.3 ns with 5 fF on sense; Cin <= 10 fF; no static
*   current at anode 0 V or VDD. hr high: V_TH+ <= 0.52 V; V_TH- >= 0.2 V;
*   mr resets the trigger; static current well under 1 uA at ff_hot.
*   Figures (signoff sim signoff/channel.toml blocksense, five corners, and
*   --samples 30 at ss_cold, sf_cold, ff_hot and ss_hot, 2026-12-24):
*   hr low: V_TH+ 0.728-0.783 V (0.707-0.811 over the samples), V_TH-
*   0.283 V at ss_cold (0.259 V at worst of its samples) .. 0.440 V,
*   delay 0.190-0.270 ns (0.292 ns at worst, ss_cold samples), leakage only.
*   hr high: V_TH+ 0.359-0.435 V (0.452 V at worst, sf_cold samples), V_TH-
*   0.313-0.397 V (0.291 V at worst, ss_hot samples), hysteresis 37-62 mV,
*   on 4 ms ramps (reruns of one sample differ by up to 10 mV: x's net
*   current near the trip is a few nA); static current 0.12 nA
*   (ss_cold) .. 245 nA (ff_hot) with the anode at 0 V, 162 nA at ff_hot
*   with it at VDD; delay with the Delft stand-in (it stops itself at
*   0.638 V): 1.8 ns at ff_hot, 3.7 ns at ss_hot and sf_cold, 4.5 ns at tt,
*   17 ns at ss_cold (12-36 ns over its samples): mn1 gives ~0.4 uA at that
*   anode at ss_cold against ~9 fF on x (docs/failures.md).
* Bench: benches/blocks/sense.cir.
*
* Junction areas: W x 0.29 um diffusion extension; for nf = 2 the drain is the
* shared middle strip (one strip of W/nf), the sources the two outer strips.

.subckt sense anode sense mr hr VDD VSS
* input NMOS: wide enough to discharge x quickly just above V_TH+ (anode
* through V_TH+ -> sense 0.22 ns at tt, 0.27 ns at ss_cold, with mnf below
* it and the hr headers; 0.19 and 0.24 ns before the footer); two fingers
* halve its drain junction on x; one device (no m=) for matching
Xmn1 x anode xs VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* re-arm reset (mr high): the footer mnf cuts mn1 off from VSS and mpr pulls x
* high, so sense is low during mr whatever the anode does, and the trigger
* starts from its low state when mr ends. Nothing of it is on the anode.
* mnf: mn1's width, two fingers (1.5 um, mn1's height in the layout). In series
* it slows the trip a little: delay 0.216 ns at tt, 0.263 ns at ss_cold (0.194,
* 0.236 ns without it), 0.289 ns at the worst of 30 samples at ss_cold (budget
* 0.3); W=4 bought 5 ps at ss_cold, not worth the gate on mrb. (With the hr
* devices: 0.222, 0.270 and 0.292 ns.)
Xmnf xs mrb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* mpr: with mnf off it charges x alone: mr at VDD/2 -> sense at VDD/2 with the
* anode held at VDD 0.20 ns at tt, 0.30 ns at ss_cold (0.32 ns at the worst of
* 30 samples), the same with hr high; W=0.42 took 0.52 ns at ss_cold; its
* drain is all it adds to x
Xmpr x mrb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mr inverter: mrb drives mnf's 3 um and mpr's 0.84 um of gate; 1 um each way
* (0.5 um n with W=0.42 mpr was part of the 0.52 ns above)
Xmpi mrb mr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmni mrb mr VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up stack: L=0.56 top device keeps its current (and V_TH-) low,
* its 0.47 um2 gate keeps V_TH-'s mismatch sigma at 12 mV (tt), 15 mV
* (ss_cold); 0.84 um still recharges x (anode at 0.1 V -> x at VDD/2) in
* 0.55 ns at tt, 1.05 ns at ss_cold (through mhs)
Xmp1 px anode vp VDD sky130_fd_pr__pfet_01v8 L=0.56 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lower device of the stack, the one that mp3 starves: mp1's width, minimum
* L for the least gate on the anode
Xmp2 x anode px VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* V_TH- feedback: 1.8 um against mp1 (0.84/0.56) sets V_TH- 0.28 V (ss_cold;
* 0.26 V at worst over mismatch) .. 0.44 V (ff_hot)
Xmp3 VSS x px VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* V_TH+ feedback: minimum width, L=0.4 gives the current (13 uA at tt at the
* trip, 8 uA ss_hot .. 23 uA sf_cold, through mhh) that lifts V_TH+ to 0.75 V
* (0.73 V at ff_hot for hysteresis there, 0.78 V at ss_cold under the 0.85 V
* cap); its source is vh, mhh's node (and mu2's with hr high)
Xmph x sense vh VDD sky130_fd_pr__pfet_01v8 L=0.4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: 1.5 um p rises sense (5 fF) 10-90 % in 79 ps at tt, 91 ps
* at ss_cold; small gate keeps x light
Xmpo sense x VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 0.5 um n: sense's fall (re-arm) is not timed; small gate keeps x light
Xmno sense x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- second threshold, hr high (the channel's architecture, section "SPADs
* of the Delft thesis's kind, and the row driver drawn (stage 6)") ---
* mhs, mhh: headers of the hr-low pull-ups, on with hr low, off with hr
* high: mhs feeds the stack (mp1, mp2), mhh feeds mph apart from it, so that
* with hr high mu2 reaches x through mph alone (sense-gated: the hysteresis)
* and mph's source is not hung on x. 3 um at minimum L: V_TH+ with hr low
* 4-5 mV under the figure without the hr devices, the delay 5-7 ps longer
* with mu1's drain (mhh at 1.5 um: 10 ps at ss_cold and ss_hot); mhs at
* 1.5 um stretched x_up (not a budget figure) from 0.94 to 1.15 ns at
* ss_cold (3 um: 1.05 ns). Their off-leakage (some 20 nA each at ff_hot)
* still reaches x with hr high
Xmhs vp hr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xmhh vh hr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hr bias: a diode PMOS over two diode NMOS, switched by mnsw (on only with
* hr high). Three diodes share VDD, so each sits in weak inversion: the bias
* current follows the corner (0.11 nA ss_cold .. 62 nA ff_hot), the way mn1's
* current at a fixed gate voltage does, so mn1 trips near one gate voltage at
* every corner; two NMOS diodes, not one (one gave 20-620 nA, moderate
* inversion: V_TH+ 0.50-0.51 V at ss_cold and over 0.6 uA at ff_hot)
Xmpb gb gb VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS diodes: minimum width, L=1 (L 0.5 .. 8 moved the thresholds by up
* to 30 mV; 1 um keeps them small)
Xmnb gb gb nb2 VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmnb2 nb2 nb2 nb VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mnsw: the bias's switch; minimum size, it passes nA
Xmnsw nb hr VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mu1: x's pull-up in both states with hr high, mpb's size (1:1 mirror):
* sets V_TH- (mn1's current falls below it); its drain is all it adds to x
Xmu1 x gb VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mu2: into mph's source vh, so it reaches x only while sense is low (mph
* on): with mu1 it sets V_TH+, and once sense rises mph cuts it (the
* hysteresis). Two fingers of mpb's width (nf=2, one device): V_TH+ some
* 30-60 mV over V_TH-
Xmu2 vh gb VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
.ends sense
