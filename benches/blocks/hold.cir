* hold -- block bench of the force-off port `hold` (cells/quench.spice,
* cells/recharge.spice, with cells/sense.spice for the static current)
* Figures:
*  hold_to_pg_ns      hold (50 ps edge) at VDD/2 -> pg at VDD/2 (falling: MQ
*                     on), sense low, mr low
*  hold_to_anode_ns   hold at VDD/2 -> the anode (250 fF: cj+ca 200 fF + 50 fF
*                     front-end allowance, plus the recharge block with the
*                     keeper switched off) at VDD - 0.1 V, from 0 V
*  mr_to_pg_hold_ns   mr rising -> pg rising with hold high (the interlock:
*                     MQ off while mr, before MR turns on)
*  mr_to_ng_hold_ns   mr rising -> ng at VDD/2 with hold high (the interlock
*                     included)
*  ng_hold_ok_hold    1 if pg stays high while ng is high (hold high), and
*                     falls again (MQ on) only once ng is low
*  ik_hold_pa         the keeper's current with hold high and the anode at VDD
*                     (MKH off)
*  ik_vdd_ua, ik_01_ua  the keeper's current with hold low, the anode at VDD
*                     and at 0.1 V (as blockrecharge prints them)
*  i_held_na          the core's supply current held off: sense, quench and
*                     recharge, hold high, mr low, the anode on 250 fF pulled
*                     to VDD by MQ (operating point); anode_held_v, sense_held_v
*                     and pg_held_v are that state
*  i_armed_na         the same blocks armed (hold low, the anode at 0 V by the
*                     keeper), for comparison
* A plain sign-off deck: signoff supplies the models, temperature, seed and
* the corner's params ({vdd}).
*   signoff sim signoff/channel.toml blockhold --corner tt [--samples 30]
.csparam vsup={vdd}
.include ../../cells/sense.spice
.include ../../cells/quench.spice
.include ../../cells/recharge.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
Vtop top 0 {vdd-0.1}
Vz z 0 0
Vone one 0 {vdd}

* 1: hold rises at 2 ns with sense low and the anode at 0 V (armed); an mr
*    pulse 10-12 ns with hold still high: MQ turns off, MR pulls the anode
*    down, and once ng falls MQ takes the anode back to VDD.
Vh1 h1 0 PWL(0 0 2n 0 2.05n {vdd})
Vm1 m1 0 PWL(0 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
Xq1 z m1 ng1 h1 pg1 a1 VDD VSS quench
Xr1 m1 pg1 ng1 h1 a1 VDD VSS recharge
Ca1 a1 0 250f

* 2: the keeper alone: hold high (anode at VDD), hold low (anode at VDD and
*    at 0.1 V)
Va2 a2 0 DC {vdd}
Xr2 z one ng2 one a2 VDD VSS recharge
Va3 a3 0 DC {vdd}
Xr3 z one ng3 z a3 VDD VSS recharge

* 3: the three blocks held off (hold high, mr low), own supply; and armed
*    (hold low), own supply, the anode started at 0 V
Vdd4 vdd4 0 {vdd}
Xs4 a4 s4 z 0 vdd4 VSS sense
Xq4 s4 z ng4 one pg4 a4 vdd4 VSS quench
Xr4 z pg4 ng4 one a4 vdd4 VSS recharge
Ca4 a4 0 250f
Vdd5 vdd5 0 {vdd}
Xs5 a5 s5 z 0 vdd5 VSS sense
Xq5 s5 z ng5 z pg5 a5 vdd5 VSS quench
Xr5 z pg5 ng5 z a5 vdd5 VSS recharge
Ca5 a5 0 250f
.nodeset v(a5)=0 v(s5)=0

.control
op
let ik_hold_pa = abs(i(Va2))*1e12
print ik_hold_pa
let ik_vdd_ua = abs(i(Va3))*1e6
print ik_vdd_ua
let i_held_na = abs(i(Vdd4))*1e9
let anode_held_v = v(a4)
let sense_held_v = v(s4)
let pg_held_v = v(pg4)
print i_held_na
print anode_held_v
print sense_held_v
print pg_held_v
let i_armed_na = abs(i(Vdd5))*1e9
let anode_armed_v = v(a5)
print i_armed_na
print anode_armed_v
alter Va3 dc=0.1
op
let ik_01_ua = abs(i(Va3))*1e6
print ik_01_ua
tran 1p 20n
meas tran t_h when v(h1)=v(half) rise=1
meas tran t_pgf when v(pg1)=v(half) fall=1
meas tran t_top when v(a1)=v(top) rise=1
meas tran t_mr when v(m1)=v(half) rise=1
meas tran t_pgr when v(pg1)=v(half) rise=1
meas tran t_ng when v(ng1)=v(half) rise=1
meas tran t_ngf when v(ng1)=v(half) fall=1
meas tran t_pgf2 when v(pg1)=v(half) fall=2
meas tran pg_min_under_ng min v(pg1) from=10.6n to=12.05n
let hold_to_pg_ns = (t_pgf - t_h)*1e9
let hold_to_anode_ns = (t_top - t_h)*1e9
let mr_to_pg_hold_ns = (t_pgr - t_mr)*1e9
let mr_to_ng_hold_ns = (t_ng - t_mr)*1e9
let ng_hold_ok_hold = (pg_min_under_ng gt 0.9*vsup) and (t_pgf2 gt t_ngf) and (t_pgr lt t_ng)
print hold_to_pg_ns
print hold_to_anode_ns
print mr_to_pg_hold_ns
print mr_to_ng_hold_ns
print ng_hold_ok_hold
.endc
.end
