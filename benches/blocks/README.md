# Block benches (analog blocks of klaxon-quench)

Plain ngspice decks, one figure family each; each prints `name = value` lines.
Every deck carries `.lib .../sky130.lib.spice tt`, `.param vdd=1.8` and `.temp`;
`run_corners.py` rewrites them per corner (and `vcath`), runs each corner in its
own folder under /tmp (one thread, at most two runs at once) and prints a table.

| deck | block | figures |
|---|---|---|
| sense.cir | cells/sense.spice | vth_plus, vth_minus, hysteresis, delay_ns, cin0_ff, cin1_ff, cin_ramp_ff, i_static0_na, i_static1_na |
| quench.cir | cells/quench.spice (+ recharge as load) | sense_to_pg_ns, sense_off_pg_ns, mr_to_pg_ns, ng_to_pg_ns, ng_hold_ok, mq_time_ns, c_mq0_ff, c_mq1_ff, leak_mq_na |
| recharge.cir | cells/recharge.spice (+ quench for pg) | mr_to_ng_ns, mr_to_pg_ns, mr_time_ns, mr_to_a012_ns, ng_fall_ns, ng_max_pglow, c_rech_ff, c_rech_1g_ff, ik_vdd_ua, ik_01_ua, leak_mq_na, keeper_ratio |
| rowdrv.cir | cells/rowdrv.spice | rise_ns, fall_ns, tpd_r_ns, tpd_f_ns, energy_pj, cv2_pj, cin_dead0_ff, cin_dead1_ff, leak_na |
| loop.cir | sense + quench + recharge, 200 fF SPAD, bench avalanche | quench_time_ns, recharge_time_ns, sense_fall_margin_ns, held |

    python3 benches/blocks/run_corners.py benches/blocks/sense.cir
    python3 benches/blocks/run_corners.py benches/blocks/loop.cir --corners tt ss_hot
    python3 benches/blocks/run_corners.py benches/blocks/sense.cir --mc 30 --corners tt ss_cold ff_hot

`--mc N` runs N mismatch samples per corner (section `<proc>_mm`,
`.option seed=n` and `set rndseed=n` for n = 1..N) and prints mean, std, min, max.
The stand-in SPAD in these decks is bench sources and capacitors (cj 150 fF to
the cathode, ca 50 fF); the Verilog-A SPAD is used by the channel benches.
