* recharge -- recharge switch MR, its driver and the keeper MK, klaxon-quench
* (SKY130, 1.8 V devices)
*
* What it does: MR, an NMOS from the anode to VSS (gate ng), pulls the anode
* back to 0 V during the recharge pulse's first clock `mr`, re-arming the SPAD.
*   ng = AND(mr, pg): ng rises only when mr is high AND pg is high (MQ off,
*   interlock); it falls as soon as mr falls (two stages).
* The keeper MK, a weak always-on NMOS (gate at VDD), holds the armed anode at
* 0 V against MQ's off-leakage. It is a stack of six long devices (one device
* of this strength would need L ~ 60 um); only the top one sits on the anode.
* While `hold` is high (force-off: MQ holds the anode at VDD) the keeper is
* switched off by a series nfet MKH at the stack's VSS end, its gate holdn from
* a small inverter of hold; nothing new is on the anode (the channel's
* architecture, section "Force-off input `off` (stage 5)").
*
* Sized for SPAD junctions cj from 50 fF to 1 pF (the channel's architecture,
* section "SPADs of the Delft thesis's kind, and the row driver drawn
* (stage 6)"): MR takes ~1.1 pF from VDD to 0.12 V in about 0.6 ns, so it is
* 3x the 250 fF design's 4 um; its driver grows with its gate.
* Figures (2026-12-24; tt / ss_cold / ss_hot / ff_hot / sf_cold):
*   signoff sim -j 2 signoff/channel.toml blockrecharge --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
*   signoff sim -j 2 signoff/channel.toml blockloop --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --at cj=1e-12
*   mr -> ng 0.238 / 0.335 / 0.327 / 0.186 / 0.204 ns incl. the interlock
*   (budget 0.6); MR takes 250 fF to 0.12 V in 0.124 / 0.151 / 0.172 /
*   0.111 / 0.101 ns (budget 0.6); MR's drain and the keeper on the anode at
*   1 GHz 23.4 / 23.7 / 24.5 / 23.5 / 22.1 fF (17.7 fF at tt with 4 um); gate
*   charge of one recharge (nm and ng) 99.4 / 86.0 / 88.0 / 114.9 / 110.0 fC
*   (43.6 fC at tt with 4 um); MR's off-leakage (anode at VDD, keeper held
*   off) 0.024 / 0.016 / 0.068 / 0.62 / 0.021 nA. Loop at cj 1 pF, one 2 ns
*   clock of mr: recharge (mr at VDD/2 -> anode 0.12 V) 0.65 / 0.81 / 0.89 /
*   0.57 / 0.54 ns (limit 2), then armed.
*
* Ports: mr (in), pg (in, MQ's gate from quench), ng (out, MR's gate),
*        hold (in, force-off: high switches the keeper off),
*        anode (MR's and MK's drain), VDD, VSS.
* Budget (every corner): mr -> ng at VDD/2 <= 0.6 ns including the interlock;
*   MR takes 250 fF from VDD (1.98 V at ff) to 0.12 V in <= 0.6 ns;
*   keeper current >= 10x MQ's off-leakage at ff_hot, <= 2 uA with the anode
*   at VDD at every corner; MR's drain small.
* Bench: benches/blocks/recharge.cir (and loop.cir).
*
* Junction areas: W x 0.29 um extension; nf even: the drain on the inner
* strips, one strip for two fingers (ad = nf/2 x W/nf x 0.29, pd = nf/2 x
* (2 W/nf + 0.58)), the sources on the nf/2 + 1 others.

.subckt recharge mr pg ng hold anode VDD VSS
* nm = NAND(mr, pg), driving the ng inverter's 11 um of gate. Series n
* 3 um each (2x, for 2.4x the gate): nm's fall raises ng, the timed edge (mr
* -> ng 0.335 ns at ss_cold, 0.207 ns of it the wait for pg; budget 0.6)
Xmn1 nm mr n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
Xmn2 n1 pg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* p 2 um each: nm rises when mr falls (mr -> ng low 0.124 ns at tt, 0.174 ns
* at ss_cold)
Xmp1 nm mr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmp2 nm pg VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ng driver: 8 um p raises ng (MR's gate and the driver's drains, 16.1 fF
* with MR off, 26.7 fF on, at tt; and quench's NOR) 10-90 % in 61 ps at tt,
* 82 ps at ss_cold; L=0.2: ng is low while armed, and at L=0.15 the 8 um
* leaked ~0.4 uA at ff_hot; 3 um n drops it (ng's fall lets MQ on again)
Xmpd ng nm VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xmnd ng nm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* MR: 12 um in six 2 um fingers, the anode on the three inner strips (two
* fingers a drain strip): +5.7 fF on the anode at tt (MR and the keeper
* 23.4 fF at 1 GHz) against the 4 um MR. Discharges 250 fF from VDD to
* 0.12 V in 0.17 ns at ss_hot (0.42 ns with 4 um; budget 0.6), and cj 1 pF
* with the SPAD in 0.89 ns from mr at ss_hot (1.87 ns with 4 um; limit 2)
Xmr anode ng VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* keeper MK: six W=0.42 L=10 in series (L=60 um total): 1.6 uA at sf_cold with
* the anode at VDD (the strongest corner; budget 2), 0.16 uA at ff_hot with the
* anode at 0.1 V, 273x MQ's ff_hot leakage of 0.59 nA (the 16 um MQ at
* L=0.2; budget 10x); minimum width for the least gate area. Unchanged by the
* 1 pF resize
Xmk1 anode VDD k1 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmk2 k1 VDD k2 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmk3 k2 VDD k3 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmk4 k3 VDD k4 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmk5 k4 VDD k5 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmk6 k5 VDD k6 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper switch MKH: minimum width; in series with 60 um of keeper it takes
* 0.9 % off the keeper's current (hold low, anode at VDD and at 0.1 V, at tt,
* ff_hot, ss_cold); L=0.5 cuts its off-leakage: the keeper's current held off,
* anode at VDD, 20 pA at tt, 236 pA at ff_hot, 16 pA at ss_cold (blockhold)
Xmkh k6 holdn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holdn = NOT hold: minimum devices; holdn drives MKH's gate and its wire
* only, and its timing is not critical (the keeper's current is 0.1-2 uA)
Xmhp holdn hold VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhn holdn hold VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends recharge
