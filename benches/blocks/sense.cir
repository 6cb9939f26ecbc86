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
* x_after_v, sense_after_v.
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
X1 anode sense VSS VDD VSS sense
Cl1 sense 0 5f
* 2: delay, stand-in avalanche from 10 ns
Vd2 VDD2 0 {vdd}
X2 aa sd VSS VDD2 VSS sense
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
X3 a3 s3 VSS VDD3 VSS sense
Cl3 s3 0 5f
* 4: the re-arm reset, with the anode held at VDD (the worst case: mn1 fully
* on) and mr high 2-4 ns (50 ps edges): mr at VDD/2 -> sense at VDD/2
* (reset_ns), sense's highest level from 0.5 ns into mr to its end
* (sense_in_mr_max_v), then the anode stepped to 0 V at 3.9 ns (armed before
* mr ends): x and sense at 5 ns (x_after_v, sense_after_v: the low state)
Vd4 VDD4 0 {vdd}
Va4 a4 0 PWL(0 {vdd} 3.9n {vdd} 3.95n 0)
Vm4 m4 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
X4 a4 s4 m4 VDD4 VSS sense
Cl4 s4 0 5f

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
.endc
.end
