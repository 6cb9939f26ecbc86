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
* Ports: mr (in), pg (in, MQ's gate from quench), ng (out, MR's gate),
*        hold (in, force-off: high switches the keeper off),
*        anode (MR's and MK's drain), VDD, VSS.
* Budget (every corner): mr -> ng at VDD/2 <= 0.6 ns including the interlock;
*   MR takes 250 fF from VDD (1.98 V at ff) to 0.12 V in <= 0.6 ns;
*   keeper current >= 10x MQ's off-leakage at ff_hot, <= 2 uA with the anode
*   at VDD at every corner; MR's drain small.
* Bench: benches/blocks/recharge.cir (and loop.cir).
*
* Junction areas: W x 0.29 um extension; nf=2: drain = shared middle strip.

.subckt recharge mr pg ng hold anode VDD VSS
* nm = NAND(mr, pg), driving the ng inverter's 4.5 um of gate. Series n
* 1.5 um each: nm's fall raises ng, the timed edge (mr -> ng 0.26 ns at ss,
* 0.15 ns of it the wait for pg; budget 0.6)
Xmn1 nm mr n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmn2 n1 pg VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* p 1 um each: nm rises when mr falls (mr -> ng low 0.10 ns at tt, 0.15 ns
* at ss_cold)
Xmp1 nm mr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp2 nm pg VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ng driver: 3 um p raises ng (MR's gate and the driver's drains, 6 fF with
* MR off, 10 fF on, at tt; and quench's NOR) 10-90 % in 46 ps at tt, 61 ps
* at ss_cold; 1.5 um n drops it
Xmpd ng nm VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
Xmnd ng nm VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* MR: 4 um in two fingers sharing the anode drain (half the junction of one
* finger); discharges 250 fF from VDD to 0.12 V in 0.42 ns at ss_hot, 0.35 ns
* at ss_cold (budget 0.6)
Xmr anode ng VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* keeper MK: six W=0.42 L=10 in series (L=60 um total): 1.6 uA at sf_cold with
* the anode at VDD (the strongest corner; budget 2), 0.16 uA at ff_hot with the
* anode at 0.1 V, 58x MQ's ff_hot leakage of 2.8 nA (46x at worst over
* mismatch; budget 10x); minimum width for the least gate area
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
