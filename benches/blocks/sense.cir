* sense -- block bench of the anode sense Schmitt trigger (cells/sense.spice)
* Figures: vth_plus, vth_minus, hysteresis (slow 1 us ramps up and down);
* delay_ns (anode crossing V_TH+ -> sense at VDD/2, a stand-in SPAD: the Mita
* current 0.05 mA*ln(1+exp((1.2-v)/0.1)), 0.6 mA at 0 V, into cj+ca = 200 fF
* plus the input; sense loaded by 5 fF); cin_ff (small signal at anode 0 V
* and at VDD, and the charge drawn over the 0->VDD ramp / VDD);
* i_static (supply current with the anode at 0 V and at VDD).
* Also: i_mph_ua (mph's current at the V_TH+ trip, when x, the first
* stage's output, falls through VDD/2 on the slow up-ramp); sense_rise_ps
* (10-90 % of sense in the delay run, 5 fF); fall_delay_ns (the anode driven
* from VDD to 0 V in 50 ps, as MR does: anode through V_TH- -> sense at
* VDD/2) and x_up_ns (anode at 0.1 V -> x at VDD/2).
* The port mr is held low in runs 1-3; run 4 times the re-arm reset (mr
* high: x pulled high, mn1's footer off): reset_ns, sense_in_mr_max_v,
* x_after_v, sense_after_v. The port hr is low in runs 1-4.
* Runs 5-7 have hr high (the second threshold), their figures named _hr:
* thresholds by 4 ms ramps, the pull-up at the trips, Cin, the static current
* (run 5); the delay with a stand-in of the Delft thesis's SPAD, which stops
* itself near 0.635 V (run 6); the re-arm reset as run 4 (run 7).
* A plain sign-off deck: signoff supplies the models, temperature, seed and
* the corner's params ({vdd}).
*   signoff sim signoff/channel.toml blocksense --corner tt [--samples 30]
.csparam vsup={vdd}
.include ../../cells/sense.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
V10 p10 0 {0.1*vdd}
V90 p90 0 {0.9*vdd}
* 1: thresholds, slow ramp
Va anode 0 DC 0 AC 1 PWL(0 0 1u {vdd} 2u 0)
X1 anode sense VSS VSS VDD VSS sense
Cl1 sense 0 5f
* 2: delay, stand-in avalanche from 10 ns
Vd2 VDD2 0 {vdd}
X2 aa sd VSS VSS VDD2 VSS sense
Cl2 sd 0 5f
Cspad aa 0 200f
* a DC path for aa, so that the ac and op analyses find an operating point
* (1 Gohm with 200 fF: 200 us, nothing over the 0.3 ns edge)
Raa aa 0 1g
Bav 0 aa I = 0.05m*ln(1+exp((1.2-v(aa))/0.1))*(time > 10n ? 1 : 0)
.ic v(aa)=0
* 3: fall, the anode driven down from VDD at 2 ns (50 ps edge)
Vd3 VDD3 0 {vdd}
Va3 a3 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
X3 a3 s3 VSS VSS VDD3 VSS sense
Cl3 s3 0 5f
* 4: the re-arm reset, with the anode held at VDD (the worst case: mn1 fully
* on) and mr high 2-4 ns (50 ps edges): mr at VDD/2 -> sense at VDD/2
* (reset_ns), sense's highest level from 0.5 ns into mr to its end
* (sense_in_mr_max_v), then the anode stepped to 0 V at 3.9 ns (armed before
* mr ends): x and sense at 5 ns (x_after_v, sense_after_v: the low state)
Vd4 VDD4 0 {vdd}
Va4 a4 0 PWL(0 {vdd} 3.9n {vdd} 3.95n 0)
Vm4 m4 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
X4 a4 s4 m4 VSS VDD4 VSS sense
Cl4 s4 0 5f

* --- hr high (second threshold): own instances, each with its own supply ---
* 5: thresholds with hr high, slow ramps (0 -> VDD over tr5, back over tr5:
* x's pull-up is 0.07-0.5 nA at ss_cold, so x takes some 20 us to move 0.8 V
* near a trip, and a faster ramp would read the thresholds apart); the
* static current and the input capacitance of this instance
.param tr5=4m
.csparam tramp={tr5}
Vdd5 VDD5 0 {vdd}
Va5 a5 0 DC 0 AC 1 PWL(0 0 {tr5} {vdd} {2*tr5} 0)
X5 a5 s5 VSS VDD5 VDD5 VSS sense
Cl5 s5 0 5f
* 6: delay with hr high, a stand-in of the Delft thesis's SPAD from 10 ns: the
* Mita current (vn/rdelft)*ln(1+exp((vex-v)/vn)), rdelft 5.65 kohm, into
* 200 fF plus the input, cut off (zero from then on) once it falls below
* ilatch (100 uA, at an anode of about 0.635 V): the flag fl6 latches the cut
* (charged towards 1 V in some 10 ps, and held there)
.param rdelft=5.65k
Vdd6 VDD6 0 {vdd}
X6 a6 s6 VSS VDD6 VDD6 VSS sense
Cl6 s6 0 5f
Cspad6 a6 0 200f
Ra6 a6 0 1g
Bav6 0 a6 I = {vn/rdelft}*ln(1+exp(({vex}-v(a6))/{vn}))*(time > 10n ? 1 : 0)*(v(fl6) < 0.5 ? 1 : 0)
Bfl6 0 fl6 I = ((time > 10n) && ({vn/rdelft}*ln(1+exp(({vex}-v(a6))/{vn})) < {ilatch})) ? 0.1*(1 - v(fl6)) : 0
Cfl6 fl6 0 1p
Rfl6 fl6 0 1e15
* 7: the re-arm reset with hr high, as run 4 (anode held at VDD, mr high 2-4 ns,
* the anode stepped to 0 V at 3.9 ns)
Vdd7 VDD7 0 {vdd}
X7 a4 s7 m4 VDD7 VDD7 VSS sense
Cl7 s7 0 5f

.control
* thresholds
save all @m.x1.xmph.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 2u
meas tran vth_plus find v(anode) when v(sense)=v(half) rise=1
let imph = abs(@m.x1.xmph.msky130_fd_pr__pfet_01v8[id])*1e6
meas tran i_mph_ua find imph when v(x1.x)=v(half) fall=1
meas tran vth_minus find v(anode) when v(sense)=v(half) fall=1
meas tran q_up integ i(Va) from=0 to=1u
let hysteresis = vth_plus - vth_minus
let cin_ramp_ff = -q_up/vsup*1e15
print hysteresis
print cin_ramp_ff
* delay
tran 2p 13n
let dd = v(aa) - tran1.vth_plus
meas tran t_a when dd=0 rise=1
meas tran t_s when v(sd)=v(half) rise=1
let delay_ns = (t_s - t_a)*1e9
print delay_ns
meas tran t_s10 when v(sd)=v(p10) rise=1
meas tran t_s90 when v(sd)=v(p90) rise=1
let sense_rise_ps = (t_s90 - t_s10)*1e12
print sense_rise_ps
let dd3 = v(a3) - tran1.vth_minus
meas tran t_a3 when dd3=0 fall=1
meas tran t_a3z when v(a3)=0.1 fall=1
meas tran t_x3 when v(x3.x)=v(half) rise=1
meas tran t_s3 when v(s3)=v(half) fall=1
let fall_delay_ns = (t_s3 - t_a3)*1e9
let x_up_ns = (t_x3 - t_a3z)*1e9
print fall_delay_ns
print x_up_ns
meas tran t_m4 when v(m4)=v(half) rise=1
meas tran t_s4 when v(s4)=v(half) fall=1
let reset_ns = (t_s4 - t_m4)*1e9
print reset_ns
meas tran sense_in_mr_max_v max v(s4) from=2.55n to=4n
meas tran x_after_v find v(x4.x) at=5n
meas tran sense_after_v find v(s4) at=5n
* small-signal input capacitance at anode 0 V and at VDD (f = 10 MHz)
alter Va dc=0
ac lin 1 10e6 10e6
let cin0_ff = abs(imag(i(Va)))/(2*pi*10e6)*1e15
print cin0_ff
alter Va dc=$&vsup
ac lin 1 10e6 10e6
let cin1_ff = abs(imag(i(Va)))/(2*pi*10e6)*1e15
print cin1_ff
* static current: anode at 0 V and at VDD (X1 only: X2 has its own supply)
alter Va dc=0
op
let i_static0_na = abs(i(Vdd))*1e9
print i_static0_na
alter Va dc=$&vsup
op
let i_static1_na = abs(i(Vdd))*1e9
print i_static1_na
* --- hr high ---
* thresholds (slow ramps), the pull-up at the trip (mn1's current when x
* falls, rises through VDD/2), the charge over the up-ramp / VDD
save all @m.x5.xmn1.msky130_fd_pr__nfet_01v8[id] @m.x5.xmpb.msky130_fd_pr__pfet_01v8[id]
let tstop5 = 2*tramp
tran 2u $&tstop5
meas tran vth_plus_hr find v(a5) when v(s5)=v(half) rise=1
meas tran vth_minus_hr find v(a5) when v(s5)=v(half) fall=1 td=$&tramp
* sense_glitch_hr: 1 when sense crossed VDD/2 downwards on the up-ramp (a
* chatter at the V_TH+ trip; vth_minus_hr is read on the down-ramp only)
let t_fall_any5 = 1
meas tran t_fall_any5 when v(s5)=v(half) fall=1
let sense_glitch_hr = t_fall_any5 lt tramp
print sense_glitch_hr
let hysteresis_hr = vth_plus_hr - vth_minus_hr
set vthp_hr = "$&vth_plus_hr"
print hysteresis_hr
let imn1 = abs(@m.x5.xmn1.msky130_fd_pr__nfet_01v8[id])*1e9
meas tran i_up_hr_na find imn1 when v(x5.x)=v(half) fall=1
meas tran i_lo_hr_na find imn1 when v(x5.x)=v(half) rise=1
meas tran q_up_hr integ i(Va5) from=0 to=$&tramp
let cin_ramp_hr_ff = -q_up_hr/vsup*1e15
print cin_ramp_hr_ff
* delay with the Delft stand-in, and the reset with hr high
tran 5p 60n
let t_s6 = 1
let t_cut6 = 1
let dd6 = v(a6) - $vthp_hr
meas tran t_a6 when dd6=0 rise=1
meas tran t_s6 when v(s6)=v(half) rise=1
meas tran t_cut6 when v(fl6)=0.5 rise=1
let delay_hr_ns = (t_s6 - t_a6)*1e9
let sense_hr_ns = (t_s6 - 10n)*1e9
print delay_hr_ns
print sense_hr_ns
meas tran anode_at_sense_hr_v find v(a6) at=$&t_s6
meas tran anode_cut_hr_v find v(a6) at=$&t_cut6
let cut_hr_ns = (t_cut6 - 10n)*1e9
print cut_hr_ns
meas tran t_m7 when v(m4)=v(half) rise=1
meas tran t_s7 when v(s7)=v(half) fall=1
let reset_hr_ns = (t_s7 - t_m7)*1e9
print reset_hr_ns
meas tran sense_in_mr_max_hr_v max v(s7) from=2.55n to=4n
meas tran x_after_hr_v find v(x7.x) at=5n
meas tran sense_after_hr_v find v(s7) at=5n
meas tran x_end_hr_v find v(x7.x) at=59n
meas tran sense_end_hr_v find v(s7) at=59n
* input capacitance with hr high (anode at 0 V and at VDD, 10 MHz)
alter Va5 dc=0
ac lin 1 10e6 10e6
let cin0_hr_ff = abs(imag(i(Va5)))/(2*pi*10e6)*1e15
print cin0_hr_ff
alter Va5 dc=$&vsup
ac lin 1 10e6 10e6
let cin1_hr_ff = abs(imag(i(Va5)))/(2*pi*10e6)*1e15
print cin1_hr_ff
* static current with hr high (X5's own supply): anode at 0 V and at VDD;
* ib_hr_na, the bias branch's share
alter Va5 dc=0
op
let i_static0_hr_na = abs(i(Vdd5))*1e9
let ib_hr_na = abs(@m.x5.xmpb.msky130_fd_pr__pfet_01v8[id])*1e9
print i_static0_hr_na
print ib_hr_na
alter Va5 dc=$&vsup
op
let i_static1_hr_na = abs(i(Vdd5))*1e9
print i_static1_hr_na
.endc
.end
