* sense -- block bench of the anode sense Schmitt trigger (cells/sense.spice)
* Figures: vth_plus, vth_minus, hysteresis (slow 1 us ramps up and down);
* delay_ns (anode crossing V_TH+ -> sense at VDD/2, a stand-in SPAD: the Mita
* current 0.05 mA*ln(1+exp((1.2-v)/0.1)), 0.6 mA at 0 V, into cj+ca = 200 fF
* plus the input; sense loaded by 5 fF); cin_ff (small signal at anode 0 V
* and at VDD, and the charge drawn over the 0->VDD ramp / VDD);
* i_static (supply current with the anode at 0 V and at VDD).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.csparam vsup={vdd}
.include ../../cells/sense.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
* 1: thresholds, slow ramp
Va anode 0 DC 0 AC 1 PWL(0 0 1u {vdd} 2u 0)
X1 anode sense VDD VSS sense
Cl1 sense 0 5f
* 2: delay, stand-in avalanche from 10 ns
Vd2 VDD2 0 {vdd}
X2 aa sd VDD2 VSS sense
Cl2 sd 0 5f
Cspad aa 0 200f
Bav 0 aa I = 0.05m*ln(1+exp((1.2-v(aa))/0.1))*(time > 10n ? 1 : 0)
.ic v(aa)=0

.control
* thresholds
tran 0.2n 2u
meas tran vth_plus find v(anode) when v(sense)=v(half) rise=1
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
