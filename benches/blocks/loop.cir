* loop -- whole quench/recharge loop of klaxon-quench at block level, on the
* Verilog-A bench SPAD (models/spad.va through benches/common/spad.inc; `make
* spad` builds its OSDI): Mita I-V through rbrk, latched by a photon pin,
* self-quench at 1.015 V; cj, ca, rbrk from the corner's params, so `--at
* cj=1e-12` sets the junction; + sense, quench and recharge (their
* schematics).
* Sequence: an arming mr pulse (one 2 ns clock, 0.2-2.2 ns: the loop is a
*   latch, whose operating point may take either state), a photon at 4 ns,
*   one 2 ns clock of mr at 14-16 ns (the recharge), a second photon at 26 ns.
* Sense: parameter hrs.
*   hrs = 1 (default): the `hr` mode's stand-in. Today's sense (cells/sense.spice)
*     with its input driven by a bench source at the anode + (V_TH+ - vth_hr),
*     V_TH+ being today's sense's own at the corner (nominal, from blocksense:
*     the table below), vth_hr = 0.52 V the `hr` mode's worst case (the
*     channel's architecture, section "SPADs of the Delft thesis's kind, and
*     the row driver drawn (stage 6)"); the sense's input capacitance, 7.5 fF
*     (blocksense's cin0_ff at tt), is left on the anode as a capacitor. Over
*     mismatch the sample's own V_TH+ moves the trip around 0.52 V. The
*     stand-in shifts V_TH- down by the same amount; the re-arm does not rest
*     on V_TH- (mr resets the trigger).
*   hrs = 0 (`--at hrs=0`): today's sense through the same source with no
*     offset (V_TH+ 0.73-0.79 V), its 7.5 fF left on the anode: today's mode
*     (the SPAD sweep bench, spadsweep, runs the core's schematic with the
*     sense on the anode itself).
*   vth_hr (`--at vth_hr=0.45`) moves the stand-in's trip.
* Figures (times in ns):
*   vth_shift     the offset the stand-in adds (0 with hrs = 0)
*   quench_ns     onset (SPAD current rising through ilatch) -> anode at vex
*   recharge_ns   mr at VDD/2 rising (14 ns) -> anode below 0.1 vex (0.12 V)
*   mr_to_ng_ns   mr at VDD/2 -> ng at VDD/2 (interlock and driver)
*   sense_fall_margin_ns  ng falling less sense falling (the re-arm reset
*                 drops sense early in mr)
*   va_max        the anode's peak before the recharge
*   va_after_max  the anode's highest from 1 ns after mr to the second photon
*   held          1: va_after_max < 0.12 V, and just before the second photon
*                 sense low, pg high (MQ off), ng low (MR off): armed
*   quench2_ns    the second photon's onset -> anode at vex
*   second_sensed 1: sense rose after the second photon
*   serves        1: quench_ns <= 3, recharge_ns <= 2, held, second_sensed,
*                 quench2_ns <= 3 (the specification's quench and recharge)
* A measure that finds no crossing leaves its sentinel (1 us), so a time
* reads ~1000 ns and serves 0.
* A plain sign-off deck: signoff supplies the models, temperature, seed and
* the corner's params ({vdd}, {vex}, {ilatch}, the SPAD's).
*   signoff sim -j 2 signoff/channel.toml blockloop --corner tt [--at cj=1e-12] [--at hrs=0] [--samples 30]
* Figures of the 1 pF sizes (2026-12-24): cells/quench.spice and
* cells/recharge.spice; the block benches' README.
.param hrs = 1
.param vth_hr = 0.52
.csparam vsup={vdd}
.csparam vexp={vex}
.csparam ilat={ilatch}
.include ../../cells/sense.spice
.include ../../cells/quench.spice
.include ../../cells/recharge.spice
.include ../common/spad.inc

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
Vz z 0 0
Vph ph 0 PWL(0 0 4n 0 4.01n 1 4.1n 1 4.11n 0 26n 0 26.01n 1 26.1n 1 26.11n 0)
* an arming pulse, one 2 ns clock at 0.2 ns, and the recharge clock at 14 ns
Vmr mr 0 PWL(0 0 0.2n 0 0.25n {vdd} 2.2n {vdd} 2.25n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0)
* sense input sx: the bench source at the anode plus, with hrs = 1, today's
* sense's V_TH+ at the corner less vth_hr (V_TH+ from blocksense, 1 us ramps,
* 2026-12-24: tt 0.758, ss_cold 0.787, ss_hot 0.732, ff_hot 0.737, sf_cold
* 0.747 V; the corner told by vdd and the temperature, so `--at vdd` or
* `--at temp` would pick a wrong row; rerun blocksense and update the table
* when cells/sense.spice changes); 7.5 fF on the anode for the sense's input
.param vth_tt = 0.758 vth_ssc = 0.787 vth_ssh = 0.732 vth_ffh = 0.737 vth_sfc = 0.747
Bsb sx 0 V = v(anode) + {hrs}*(({vdd} < 1.7 ? (temper < 30 ? {vth_ssc} : {vth_ssh}) : ({vdd} > 1.9 ? (temper < 30 ? {vth_sfc} : {vth_ffh}) : {vth_tt})) - {vth_hr})
Cfe anode 0 7.5f
Xs sx sense mr 0 VDD VSS sense
Xq sense mr ng VSS pg anode VDD VSS quench
Xr mr pg ng VSS anode VDD VSS recharge
* logic input on sense (a kit gate, ~2 fF)
Csl sense 0 2f
.save v(anode) v(sense) v(pg) v(ng) v(mr) v(half) i(vspad) v(sx)
.control
tran 2p 36n
let t_on = 1e-6
let t_vex = 1e-6
let t_mr = 1e-6
let t_ng = 1e-6
let t_012 = 1e-6
let t_sfall = 1e-6
let t_ngfall = 1e-6
let t_on2 = 1e-6
let t_vex2 = 1e-6
let t_s2 = 1e-6
let va_after_max = 10
let dsx = v(sx) - v(anode)
meas tran vth_shift find dsx at=3n
print vth_shift
meas tran t_on when i(vspad)=ilat rise=1 from=3.9n
meas tran t_vex when v(anode)=vexp rise=1 from=3.9n
meas tran t_mr when v(mr)=v(half) rise=1 from=13.9n
meas tran t_ng when v(ng)=v(half) rise=1 from=13.9n
meas tran t_012 when v(anode)=0.12 fall=1 from=13.9n
meas tran t_sfall when v(sense)=v(half) fall=1 from=3.9n
meas tran t_ngfall when v(ng)=v(half) fall=1 from=13.9n
meas tran va_max max v(anode) from=3.9n to=13.9n
meas tran va_after_max max v(anode) from=17n to=25.9n
meas tran vs_end find v(sense) at=25.9n
meas tran vpg_end find v(pg) at=25.9n
meas tran vng_end find v(ng) at=25.9n
meas tran t_on2 when i(vspad)=ilat rise=1 from=25.9n
meas tran t_vex2 when v(anode)=vexp rise=1 from=25.9n
meas tran t_s2 when v(sense)=v(half) rise=1 from=25.9n
let quench_ns = (t_vex - t_on)*1e9
let recharge_ns = (t_012 - t_mr)*1e9
let mr_to_ng_ns = (t_ng - t_mr)*1e9
let sense_fall_margin_ns = (t_ngfall - t_sfall)*1e9
let quench2_ns = (t_vex2 - t_on2)*1e9
let held = (va_after_max lt 0.12) and (vs_end lt 0.1*vsup) and (vpg_end gt 0.9*vsup) and (vng_end lt 0.1*vsup)
let second_sensed = (t_s2 lt 35n)
let serves = (quench_ns le 3) and (recharge_ns le 2) and held and second_sensed and (quench2_ns le 3)
print quench_ns
print recharge_ns
print mr_to_ng_ns
print sense_fall_margin_ns
print va_max
print va_after_max
print held
print quench2_ns
print second_sensed
print serves
.endc
.end
