* loop -- whole quench/recharge loop of klaxon-quench at block level
* anode + SPAD capacitance (cj 150 fF to the cathode, an AC ground; ca 50 fF to
* substrate) + sense, quench and recharge. A bench avalanche: 0.6 mA from
* t_on that switches off for good once the anode passes 1.015 V (the SPAD's
* self-quench point). mr: a 2 ns pulse after 10 ns (from a source).
* Prints quench_time (onset -> anode 1.2 V), recharge_time (mr at VDD/2 ->
* anode 0.12 V), and the state after mr (anode, sense, pg, ng); held = 1 when
* after mr the anode stays below 0.12 V (re-armed level; the keeper stack's
* stored charge lifts it by ~50 mV for tens of ns), sense low, MQ and MR off.
* A plain sign-off deck: signoff supplies the models, temperature, seed and
* the corner's params ({vdd}, {vcath}).
*   signoff sim signoff/channel.toml blockloop --corner tt [--samples 30]
.csparam vsup={vdd}
.include ../../cells/sense.spice
.include ../../cells/quench.spice
.include ../../cells/recharge.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
Vcath cath 0 {vcath}
Ccj cath anode 150f
Cca anode 0 50f
* bench avalanche: on at 2 ns, off for good once the anode passes 1.015 V
.param t_on=2n
Bav cath anode I = 0.6m*(time > t_on ? 1 : 0)*(v(stop) < 0.5 ? 1 : 0)
Bst 0 stop I = 1m*(1+tanh((v(anode)-1.015)/0.003))/2
Cst stop 0 5f
Rst stop 0 1e12
Vmr mr 0 PWL(0 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
Xs anode sense mr VDD VSS sense
Xq sense mr ng VSS pg anode VDD VSS quench
Xr mr pg ng VSS anode VDD VSS recharge
* logic input on sense (a kit gate, ~2 fF)
Csl sense 0 2f
.ic v(anode)=0 v(stop)=0
.control
tran 2p 40n
meas tran t_onset when v(anode)=0.001 rise=1
meas tran t_12 when v(anode)=1.2 rise=1
meas tran t_mr when v(mr)=v(half) rise=1
meas tran t_012 when v(anode)=0.12 fall=1
meas tran t_sfall when v(sense)=v(half) fall=1
meas tran t_ngfall when v(ng)=v(half) fall=1
meas tran va_end find v(anode) at=39n
meas tran va_after_max max v(anode) from=13n to=40n
print va_after_max
meas tran vs_end find v(sense) at=39n
meas tran vpg_end find v(pg) at=39n
meas tran vng_end find v(ng) at=39n
meas tran va_max max v(anode) from=0 to=10n
print va_max
let quench_time_ns = (t_12 - 2n)*1e9
let recharge_time_ns = (t_012 - t_mr)*1e9
let sense_fall_margin_ns = (t_ngfall - t_sfall)*1e9
print quench_time_ns
print recharge_time_ns
print sense_fall_margin_ns
let held = (va_after_max lt 0.12) and (vs_end lt 0.1*vsup) and (vpg_end gt 0.9*vsup) and (vng_end lt 0.1*vsup)
print held
.endc
.end
