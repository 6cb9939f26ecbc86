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
* MQ has L=0.18: at ff_hot its off-leakage (2.8 nA) is 66x below L=0.15's
* (186 nA) for 8 % less drive there (18-19 % at ss), so the keeper can stay
* <= 2 uA.
*
* Ports: sense (in), mr (in, first clock of rch), ng (in, MR's gate),
*        hold (in, force-off: high holds MQ on unless mr or ng is high),
*        pg (out, MQ's gate), anode (MQ's drain), VDD, VSS.
* Budget (every corner): sense -> pg <= 0.5 ns; MQ takes the anode from 1.0 V
*   to 1.2 V in <= 0.3 ns against the keeper; MQ's drain <= 20 fF on the
*   anode; MQ's off-leakage at ff_hot <= 1/10 of the keeper's current.
* Bench: benches/blocks/quench.cir (and loop.cir).
*
* Junction areas: W x 0.29 um extension; nf=2: drain = shared middle strip.

.subckt quench sense mr ng hold pg anode VDD VSS
* sense buffer, stage 1: smallest useful inverter, 1.8 fF on sense (tt)
Xmpa sb sense VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmna sb sense VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sense buffer, stage 2: twice stage 1 (fanout 2); drives the NAND's sense
* input, 5 um of gate (fanout 1.7)
Xmpb s2 sb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmnb s2 sb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en = NOR(mr, ng): high when MQ may be on. n side 1 um each (en falls fast on mr:
* the interlock path, mr -> pg 0.14 ns at ss); series p 2 um each (en rises
* when ng falls: not critical)
Xmpe1 e1 mr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpe2 en ng e1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmne1 en mr VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmne2 en ng VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pg = NOT((s2 OR hold) AND en), an OAI21 driving MQ's gate directly (pg's
* load 10.9 fF with MQ off, 16.4 fF with MQ on, at tt, with the gate's own
* drains; 8.1 and 14.1 fF as a NAND before hold).
* series n 3 um each (s2, en): sense -> pg (MQ on) 0.094 ns at tt, 0.131 ns
* at ss_cold (budget 0.5; 0.092 and 0.128 ns before hold); pg's fall, 90-10 %,
* 32 ps at tt, 38 ps at ss_cold. nf=2 with pg on the outer strips (the
* layout's order)
Xmnn1 pg s2 nn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58
Xmnn2 nn en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.87 as=0.435 pd=7.16 ps=3.58
* hold's n, beside s2's: one finger of the gate's 1.5 um strip; hold -> pg
* 0.039 ns at tt, 0.046 ns at ss_cold (blockhold), timed only against the
* channel's 3 clocks + 3 ns; one finger keeps pg's added drain small
Xmnh pg hold nn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* p side: en's 2 um in parallel, hold's 2 um in series with s2's 2 um. en's
* pull-up alone raises pg on mr (the interlock: 0.111 ns at tt, 0.155 ns at
* ss_cold; 0.103 and 0.142 ns before hold; 0.115 ns at tt with hold high);
* s2's goes through hold's (on while hold is low), which sits at the VDD end
* so that its source node ph stays at VDD and adds nothing to pg's fall. The
* series pair slows pg's rise on sense low (not timed: MQ turns off on mr,
* before MR): 0.165 ns at tt, 0.250 ns at ss_cold (0.123, 0.176 ns before).
* 2 um: the strip's height in the layout
Xmph ph hold VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpn1 pg s2 ph VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpn2 pg en VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MQ: 4 um (two fingers sharing the anode drain, 1.0 fF at tt) moves 250 fF
* from 1.0 to 1.2 V in 0.19 ns at ss_hot, 0.21 ns at ss_cold (budget 0.3);
* L=0.18 for low off-leakage
Xmq anode pg VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends quench
