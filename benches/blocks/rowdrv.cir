* rowdrv -- block bench of the row-line driver (cells/rowdrv.spice)
* dead from a source with 100 ps edges (a kit cell's output), row into
* crow (the corner's param, 300 fF). Figures: rise_ns, fall_ns (10-90 % of
* the row edge), tpd_r_ns, tpd_f_ns (dead -> row at VDD/2), energy_pj (from
* VDD over one rise and one fall, including the row's CV^2), cv2_pj
* (crow*VDD^2), cin_dead_ff (small signal at dead, 0 V and VDD), leak_na
* (VDD, dead low).
* A plain sign-off deck: signoff supplies the models, temperature, seed and
* the corner's params ({vdd}, {crow}).
*   signoff sim signoff/channel.toml blockrowdrv --corner tt [--samples 30]
.csparam vsup={vdd}
.csparam crow={crow}
.include ../../cells/rowdrv.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}
V10 p10 0 {0.1*vdd}
V90 p90 0 {0.9*vdd}
Vd dead 0 DC 0 AC 1 PWL(0 0 2n 0 2.125n {vdd} 7n {vdd} 7.125n 0)
X1 dead row VDD VSS rowdrv
Crow row 0 {crow}

.control
tran 1p 14n
meas tran t10r when v(row)=v(p10) rise=1
meas tran t90r when v(row)=v(p90) rise=1
meas tran t90f when v(row)=v(p90) fall=1
meas tran t10f when v(row)=v(p10) fall=1
meas tran t_dr when v(dead)=v(half) rise=1
meas tran t_rr when v(row)=v(half) rise=1
meas tran t_df when v(dead)=v(half) fall=1
meas tran t_rf when v(row)=v(half) fall=1
meas tran q_vdd integ i(Vdd) from=1n to=13n
meas tran i_base find i(Vdd) at=1n
let rise_ns = (t90r - t10r)*1e9
let fall_ns = (t10f - t90f)*1e9
let tpd_r_ns = (t_rr - t_dr)*1e9
let tpd_f_ns = (t_rf - t_df)*1e9
let energy_pj = -(q_vdd - i_base*12n)*vsup*1e12
let cv2_pj = crow*vsup*vsup*1e12
print rise_ns
print fall_ns
print tpd_r_ns
print tpd_f_ns
print energy_pj
print cv2_pj
ac lin 1 10e6 10e6
let cin_dead0_ff = abs(imag(i(Vd)))/(2*pi*10e6)*1e15
print cin_dead0_ff
alter Vd dc=$&vsup
ac lin 1 10e6 10e6
let cin_dead1_ff = abs(imag(i(Vd)))/(2*pi*10e6)*1e15
print cin_dead1_ff
alter Vd dc=0
op
let leak_na = abs(i(Vdd))*1e9
print leak_na
.endc
.end
