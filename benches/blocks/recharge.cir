* recharge -- block bench of MR, its driver and the keeper (cells/recharge.spice)
* Figures:
*  mr_to_ng_ns    mr (50 ps edge) at VDD/2 -> ng at VDD/2, with the interlock:
*                 pg comes from the quench block (sense high, MQ on and holding
*                 the anode at VDD), so ng waits for pg to rise
*  mr_to_pg_ns    the interlock's part of it
*  mr_time_ns     MR takes the anode from VDD to 0.12 V: ng at VDD/2 -> anode
*                 at 0.12 V; load 250 fF (cj+ca 200 fF + 50 fF front-end
*                 allowance) plus MQ's and MR's own drains and the keeper
*  mr_to_a012_ns  both: mr at VDD/2 -> anode at 0.12 V
*  ng_fall_ns     mr falling at VDD/2 -> ng falling at VDD/2
*  ng_max_pglow   ng's highest value while mr is high and pg is held low
*                 (interlock: must stay near 0)
*  ik_vdd_ua      keeper current with the anode at VDD (<= 2 uA)
*  ik_01_ua       keeper current with the anode at 0.1 V
*  leak_mq_na     MQ's off-leakage with the anode at 0 V (quench, sense low)
*  keeper_ratio   ik_01 / leak_mq (>= 10 at ff_hot)
*  c_rech_ff      MR's drain and the keeper on the anode (small signal, 0 V,
*                 at 10 MHz: the keeper stack's whole channel; c_rech_1g_ff
*                 at 1 GHz: what a ns edge sees)
*  ng_rise_ps     ng's rise, 10-90 %, in the mr pulse of part 1
*  c_ng_off_ff    ng's load, what the driver drives (MR's gate and the
*  c_ng_on_ff     driver's own drains), small signal from a source at the
*                 level the driver gives: MR off (ng at 0 V, anode at VDD)
*                 and MR on (ng at VDD, anode at 0 V)
*  q_ng_fc        gate charge of one event: the charge the block draws from
*                 its own supply over the mr pulse of part 1 (4.9-11.9 ns):
*                 MR's gate (with its Miller charge as the anode falls), the
*                 driver's nodes nm and ng; e_ng_pj = q_ng_fc x VDD
*  leak_mr_na     MR's off-leakage at the anode at VDD (ng low; hold high, so
*                 the keeper is switched off and adds its ~20-620 pA held-off
*                 leakage, blockhold's ik_hold_pa)
* A plain sign-off deck: signoff supplies the models, temperature, seed and
* the corner's params ({vdd}).
*   signoff sim signoff/channel.toml blockrecharge --corner tt [--samples 30]
.csparam vsup={vdd}
.include ../../cells/quench.spice
.include ../../cells/recharge.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
Vz z 0 0
Vone one 0 {vdd}
V10 p10 0 {0.1*vdd}
V90 p90 0 {0.9*vdd}

* 1: mr pulse 5-7 ns; sense high throughout (MQ holds the anode at VDD before mr)
Vm1 m1 0 PWL(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
Xq1 one m1 ng1 VSS pg1 a1 VDD VSS quench
Vdr1 vdr1 0 {vdd}
Xr1 m1 pg1 ng1 VSS a1 vdr1 VSS recharge
Ca1 a1 0 250f

* 2: interlock: pg held low (MQ on), mr pulse: ng must not rise
Xr2 m1 z ng2 VSS a2 VDD VSS recharge
Ca2 a2 0 250f
Vh2 a2h 0 {vdd}
Rh2 a2h a2 100k

* 3: keeper current and capacitance, MQ leakage
Va3 a3 0 DC 0 AC 1
Xr3 z one ng3 VSS a3 VDD VSS recharge
Va4 a4 0 DC 0
Xq4 z z z VSS pg4 a4 VDD VSS quench

* 4: ng's load: MR off (mr low, ng at 0 V, anode at VDD) and MR on (mr and
*    pg high, ng at VDD, anode at 0 V)
Vng5 ng5 0 DC 0 AC 1
Xr5 z one ng5 VSS VDD VDD VSS recharge
Vng6 ng6 0 DC {vdd} AC 1
Xr6 one one ng6 VSS z VDD VSS recharge

* 5: MR's off-leakage: anode at VDD, mr low (ng low), hold high (keeper off)
Va7 a7 0 DC {vdd}
Xr7 z one ng7 one a7 VDD VSS recharge

.control
tran 1p 12n
meas tran t_mr when v(m1)=v(half) rise=1
meas tran t_ng when v(ng1)=v(half) rise=1
meas tran t_pg when v(pg1)=v(half) rise=1
meas tran t_a012 when v(a1)=0.12 fall=1
meas tran t_mrf when v(m1)=v(half) fall=1
meas tran t_ngf when v(ng1)=v(half) fall=1
meas tran ng_max_pglow max v(ng2) from=5n to=7n
meas tran t_ng10 when v(ng1)=v(p10) rise=1
meas tran t_ng90 when v(ng1)=v(p90) rise=1
let ng_rise_ps = (t_ng90 - t_ng10)*1e12
print ng_rise_ps
let mr_to_ng_ns = (t_ng - t_mr)*1e9
let mr_to_pg_ns = (t_pg - t_mr)*1e9
let mr_time_ns = (t_a012 - t_ng)*1e9
let mr_to_a012_ns = (t_a012 - t_mr)*1e9
let ng_fall_ns = (t_ngf - t_mrf)*1e9
print mr_to_ng_ns
print mr_to_pg_ns
print mr_time_ns
print mr_to_a012_ns
print ng_fall_ns
print ng_max_pglow
meas tran q_ng integ i(Vdr1) from=4.9n to=11.9n
let q_ng_fc = -q_ng*1e15
let e_ng_pj = q_ng_fc*vsup*1e-3
print q_ng_fc
print e_ng_pj
ac lin 1 10e6 10e6
let c_rech_ff = abs(imag(i(Va3)))/(2*pi*10e6)*1e15
print c_rech_ff
let c_ng_off_ff = abs(imag(i(Vng5)))/(2*pi*10e6)*1e15
print c_ng_off_ff
let c_ng_on_ff = abs(imag(i(Vng6)))/(2*pi*10e6)*1e15
print c_ng_on_ff
ac lin 1 1e9 1e9
let c_rech_1g_ff = abs(imag(i(Va3)))/(2*pi*1e9)*1e15
print c_rech_1g_ff
alter Va3 dc=$&vsup
op
let ik_vdd_ua = abs(i(Va3))*1e6
print ik_vdd_ua
let leak_mr_na = abs(i(Va7))*1e9
print leak_mr_na
alter Va3 dc=0.1
op
let ik_01_ua = abs(i(Va3))*1e6
print ik_01_ua
let leak_mq_na = abs(i(Va4))*1e9
print leak_mq_na
let keeper_ratio = ik_01_ua*1e3/leak_mq_na
print keeper_ratio
.endc
.end
