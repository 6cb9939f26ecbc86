* quench -- quench switch MQ and its predriver, klaxon-quench (SKY130, 1.8 V devices)
*
* What it does: MQ, a PMOS from VDD to the anode (gate pg, low = on), pulls the
* anode to VDD once `sense` is high, taking the SPAD below breakdown.
*   pg = NOT((sense OR hold) AND NOR(mr, ng)):  MQ is on only while sense or
*   hold is high AND mr is low AND ng (the recharge switch's gate) is low.
* `hold` (the logic's registered force-off, 0 or VDD) holds MQ on, and so the
* SPAD off, as a sense that stays high would; mr and ng still turn MQ off, so
* the interlock is unchanged: MR turns on only once pg is high (the channel's
* architecture, section "Force-off input `off` (stage 5)").
* Interlock: MQ turns off as soon as the recharge pulse's first clock `mr`
* rises (mr -> NOR -> NAND pull-up: two stages, the recharge driver waits for
* pg high), and turns on again only once ng is back low. (Change against
* the channel's architecture as first written, section "Operation", step 5,
* which held MQ off for the whole `rch`: a late avalanche in a long rch is
* now quenched and held until rch ends.)
* sense is buffered by two small inverters so its load stays under 2 fF
* (1.8 fF at tt with sense low, 1.5 fF with it high).
* Sized for SPAD junctions cj from 50 fF to 1 pF (the channel's architecture,
* section "SPADs of the Delft thesis's kind, and the row driver drawn
* (stage 6)"): MQ carries ~1.1 pF (cj + ca + front end) from the sense's trip
* to vex in about 1 ns, so it is 4x the 250 fF design's 4 um.
* MQ has L=0.2: at ff_hot its off-leakage is 0.59 nA for 16 um (L=0.18: 11.0
* nA, a keeper ratio of 14.7, 13.1 at the worst of 30 samples; L=0.15: ~50
* nA/um) for 0.04-0.08 ns more quench at 1 pF, so the keeper stays as it was.
* Figures (2026-12-24; tt / ss_cold / ss_hot / ff_hot / sf_cold):
*   signoff sim -j 2 signoff/channel.toml blockquench --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
*   signoff sim -j 2 signoff/channel.toml blockloop --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --at cj=1e-12
*   sense -> pg 0.136 / 0.190 / 0.196 / 0.108 / 0.109 ns (budget 0.5);
*   mr -> pg 0.140 / 0.196 / 0.187 / 0.110 / 0.122 ns; MQ 1.0 -> 1.2 V on
*   250 fF 0.034 / 0.061 / 0.054 / 0.023 / 0.029 ns (budget 0.3); MQ's drain
*   4.13 / 4.40 / 4.45 / 3.85 / 4.25 fF (anode at 0 V; 1.03 fF at tt with
*   4 um); gate charge of one pg swing 48.2 / 41.0 / 45.8 / 55.2 / 48.2 fC
*   (19.6 fC at tt with 4 um); MQ's off-leakage 0.005 / 0.002 / 0.028 /
*   0.59 / 0.014 nA. Loop at cj 1 pF with the `hr` stand-in (sense tripping
*   at 0.52 V): quench 2.06 / 2.42 / 2.36 / 1.88 / 1.96 ns (limit 3).
*
* Ports: sense (in), mr (in, first clock of rch), ng (in, MR's gate),
*        hold (in, force-off: high holds MQ on unless mr or ng is high),
*        pg (out, MQ's gate), anode (MQ's drain), VDD, VSS.
* Budget (every corner): sense -> pg <= 0.5 ns; MQ takes the anode from 1.0 V
*   to 1.2 V in <= 0.3 ns against the keeper; MQ's drain <= 20 fF on the
*   anode; MQ's off-leakage at ff_hot <= 1/10 of the keeper's current.
* Bench: benches/blocks/quench.cir (and loop.cir).
*
* Junction areas: W x 0.29 um extension; nf even: the drain on the inner
* strips, one strip for two fingers (ad = nf/2 x W/nf x 0.29, pd = nf/2 x
* (2 W/nf + 0.58)), the sources on the nf/2 + 1 others.

.subckt quench sense mr ng hold pg anode VDD VSS
* sense buffer, stage 1: smallest useful inverter, 1.8 fF on sense (tt)
Xmpa sb sense VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmna sb sense VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sense buffer, stage 2: 4x stage 1 (fanout 4); drives the gate's s2
* input, 10 um of gate (fanout 1.7); p at L=0.2: s2 is low while armed, and
* at L=0.15 its 4 um leaked ~0.2 uA at ff_hot (with recharge's Xmpd, the
* armed blocks drew 717 nA there, 163 nA at L=0.2; 403 nA with the 250 fF
* sizes: blockhold's i_armed_na)
Xmpb s2 sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xmnb s2 sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en = NOR(mr, ng): high when MQ may be on. n side 2 um each (en falls fast
* on mr, now into 14 um of gate: the interlock path, mr -> pg 0.196 ns at
* ss_cold); series p 4 um each (en rises when ng falls: MQ's way back on
* after a recharge, ng -> pg 0.185 ns at ss_cold)
Xmpe1 e1 mr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xmpe2 en ng e1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xmne1 en mr VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmne2 en ng VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pg = NOT((s2 OR hold) AND en), an OAI21 driving MQ's gate directly (pg's
* load 23.3 fF with MQ off, 47.9 fF with MQ on, at tt, with the gate's own
* drains; 10.9 and 16.4 fF with the 4 um MQ).
* series n 8 um each (s2, en; 2.7x the 3 um for 2.9x pg's load): sense
* -> pg (MQ on) 0.136 ns at tt, 0.196 ns at ss_hot (budget 0.5); pg's fall,
* 90-10 %, 38 ps at tt, 55 ps at ss_hot. nf=4 with pg on the two inner
* strips (the least drain on pg)
Xmnn1 pg s2 nn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xmnn2 nn en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* hold's n, beside s2's: one finger of 1.5 um; hold -> pg 0.060 ns at tt,
* 0.083 ns at ss_hot (blockhold; 0.039 and 0.055 ns with the 4 um MQ), timed
* only against the channel's 3 clocks + 3 ns; one finger keeps pg's added
* drain small
Xmnh pg hold nn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* p side: en's 6 um in parallel, hold's 2 um in series with s2's 2 um. en's
* pull-up alone raises pg on mr (the interlock, 3x its 2 um for 3x the
* load: 0.140 ns at tt, 0.196 ns at ss_cold; 0.136 ns at tt with hold
* high). en's p at L=0.2: pg is low while held off (hold high), and at
* L=0.15 its 6 um leaked ~0.27 uA at ff_hot (the held blocks drew 365 nA
* there, 96 nA at L=0.2; 334 nA with the 250 fF sizes), for +0.05 ns on mr
* -> pg at ss_cold (0.147 ns at L=0.15). s2's goes through hold's (on while
* hold is low), which sits at the VDD end so that its source node ph stays at VDD and adds nothing to
* pg's fall. The series pair, left at 2 um (the strip's height in the layout;
* wider would load s2 and hold), slows pg's rise on sense low (not timed:
* MQ turns off on mr, before MR): 0.353 ns at tt, 0.533 ns at ss_cold
* (0.165 and 0.250 ns with the 4 um MQ)
Xmph ph hold VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpn1 pg s2 ph VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpn2 pg en VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* MQ: 16 um in eight 2 um fingers, the anode on the four inner strips (two
* fingers a drain strip): drain 4.1 fF at tt (4.45 fF at ss_hot), +3.1 fF on
* the anode against the 4 um MQ. At cj 1 pF and a 0.52 V trip it quenches
* in 2.42 ns at ss_cold (limit 3; 3.41 ns with 4 um); 20 um bought only
* 0.06-0.09 ns more. Moves 250 fF from 1.0 to 1.2 V in 0.061 ns at ss_cold.
* L=0.2 for low off-leakage (above)
Xmq anode pg VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
.ends quench
