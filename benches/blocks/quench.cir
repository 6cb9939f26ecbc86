* quench -- block bench of MQ and its predriver (cells/quench.spice)
* Figures:
*  sense_to_pg_ns   sense (50 ps edge) at VDD/2 -> pg at VDD/2 (falling, MQ on)
*  sense_off_pg_ns  sense falling -> pg rising (MQ off), for information
*  mr_to_pg_ns      mr rising -> pg rising (interlock: MQ off while mr)
*  ng_hold_ok       1 if pg stays high while ng is high after mr fell, and
*                   falls (MQ on again) only once ng is low
*  mq_time_ns       MQ takes the anode from 1.0 V to 1.2 V: the anode is held
*                   at 1.0 V by a bench switch with MQ fully on, the switch
*                   opens; load cj+ca 200 fF + 50 fF front-end allowance, plus
*                   the recharge block (keeper and MR drain, mr low)
*  c_mq_ff          MQ's drain capacitance on the anode (small signal, MQ off,
*                   anode at 0 V and at 1 V)
*  leak_mq_na       MQ's off-leakage with the anode at 0 V (sense low)
*  pg_fall_ps       pg's fall, 90-10 %, after sense rises (MQ turning on)
*  cin_sense_ff     the block's load on sense (small signal, sense at 0 V
*                   and at VDD)
*  c_pg_off_ff      pg's load, what the NAND drives (MQ's gate and the
*  c_pg_on_ff       NAND's own drains), small signal from a source at the
*                   level the NAND gives: MQ off (pg at VDD, anode at 0 V)
*                   and MQ on (pg at 0 V, anode at VDD)
*  q_pg_fc          gate charge of one event: the charge the block draws from
*                   its supply while pg rises on mr (5.95-7.5 ns of part 1,
*                   the anode at VDD): MQ's gate and the predriver's drains
*                   and internal nodes; e_pg_pj = q_pg_fc x VDD
* A plain sign-off deck: signoff supplies the models, temperature, seed and
* the corner's params ({vdd}).
*   signoff sim signoff/channel.toml blockquench --corner tt [--samples 30]
.csparam vsup={vdd}
.include ../../cells/quench.spice
.include ../../cells/recharge.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
V10 p10 0 {0.1*vdd}
V90 p90 0 {0.9*vdd}

* 1: timing of the predriver: sense up at 2 ns (pg falls), mr pulse 6-8 ns
*    (pg rises) with ng from a source high 6.4-8.4 ns (a recharge driver
*    stand-in); sense stays high (as for a late avalanche under rch): pg must
*    stay high until ng falls, then fall; sense falls at 12 ns (pg rises).
Vs1 s1 0 PWL(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
Vm1 m1 0 PWL(0 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
Vn1 n1 0 PWL(0 0 6.4n 0 6.45n {vdd} 8.4n {vdd} 8.45n 0)
Vdq1 vdq1 0 {vdd}
Xq1 s1 m1 n1 VSS pg1 a1 vdq1 VSS quench
Ca1 a1 0 250f
Cs1 s1 0 2f

* 2: MQ time. sense high (pg low), anode held at 1.0 V until 5 ns
Vs2 s2 0 {vdd}
Vz z 0 0
Xq2 s2 z z VSS pg2 a2 VDD VSS quench
Xr2 z pg2 ng2 VSS a2 VDD VSS recharge
Ca2 a2 0 250f
Vhold hold 0 1.0
Vctl ctl 0 PWL(0 1 5n 1 5.001n 0)
Sh a2 hold ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* 3: capacitance and leakage of MQ (MQ off: sense low)
Va3 a3 0 DC 0 AC 1
Xq3 z z z VSS pg3 a3 VDD VSS quench

* 4: the sense pin's load (sense at 0 V; at VDD in the second ac)
Vs4 s4 0 DC 0 AC 1
Xq4 s4 z z VSS pg4 VDD VDD VSS quench

* 5: pg's load: MQ off (sense low, pg at VDD, anode at 0 V) and MQ on
*    (sense high, pg at 0 V, anode at VDD)
Vpg5 pg5 0 DC {vdd} AC 1
Xq5 z z z VSS pg5 z VDD VSS quench
Vs6 s6 0 {vdd}
Vpg6 pg6 0 DC 0 AC 1
Xq6 s6 z z VSS pg6 VDD VDD VSS quench

.control
tran 1p 20n
meas tran t_s1r when v(s1)=v(half) rise=1
meas tran t_pg1f when v(pg1)=v(half) fall=1
meas tran t_m1r when v(m1)=v(half) rise=1
meas tran t_pg1r2 when v(pg1)=v(half) rise=1
meas tran t_n1f when v(n1)=v(half) fall=1
meas tran t_pg1f2 when v(pg1)=v(half) fall=2
meas tran t_s1f when v(s1)=v(half) fall=1
meas tran t_pg1r when v(pg1)=v(half) rise=2
meas tran pg_min_under_ng min v(pg1) from=6.5n to=8.4n
let sense_to_pg_ns = (t_pg1f - t_s1r)*1e9
let sense_off_pg_ns = (t_pg1r - t_s1f)*1e9
let mr_to_pg_ns = (t_pg1r2 - t_m1r)*1e9
let ng_to_pg_ns = (t_pg1f2 - t_n1f)*1e9
let ng_hold_ok = (pg_min_under_ng gt 0.9*vsup) and (ng_to_pg_ns gt 0)
print sense_to_pg_ns
print sense_off_pg_ns
print mr_to_pg_ns
print ng_to_pg_ns
print ng_hold_ok
meas tran q_pg integ i(Vdq1) from=5.95n to=7.5n
let q_pg_fc = -q_pg*1e15
let e_pg_pj = q_pg_fc*vsup*1e-3
print q_pg_fc
print e_pg_pj
meas tran t_pgf90 when v(pg1)=v(p90) fall=1
meas tran t_pgf10 when v(pg1)=v(p10) fall=1
let pg_fall_ps = (t_pgf10 - t_pgf90)*1e12
print pg_fall_ps
meas tran t_a12 when v(a2)=1.2 rise=1
let mq_time_ns = (t_a12 - 5n)*1e9
print mq_time_ns
ac lin 1 10e6 10e6
let c_mq0_ff = abs(imag(i(Va3)))/(2*pi*10e6)*1e15
print c_mq0_ff
let cin_sense0_ff = abs(imag(i(Vs4)))/(2*pi*10e6)*1e15
print cin_sense0_ff
let c_pg_off_ff = abs(imag(i(Vpg5)))/(2*pi*10e6)*1e15
print c_pg_off_ff
let c_pg_on_ff = abs(imag(i(Vpg6)))/(2*pi*10e6)*1e15
print c_pg_on_ff
alter Va3 dc=1.0
alter Vs4 dc=$&vsup
ac lin 1 10e6 10e6
let c_mq1_ff = abs(imag(i(Va3)))/(2*pi*10e6)*1e15
print c_mq1_ff
let cin_sense1_ff = abs(imag(i(Vs4)))/(2*pi*10e6)*1e15
print cin_sense1_ff
alter Va3 dc=0
alter Vs4 dc=0
op
let leak_mq_na = abs(i(Va3))*1e9
print leak_mq_na
.endc
.end
