# Block benches (analog blocks of klaxon-quench)

Plain ngspice decks, one block each, listed as benches of
`signoff/channel.toml` (blocksense, blockquench, blockrecharge, blockrowdrv,
blockloop, blockhold). A deck has no `.lib`, `.temp` or supply parameter of its own:
signoff supplies the models, the temperature, the mismatch seed and the
corner's parameters (`{vdd}`, `{vcath}`, `{crow}`). Each deck prints its
figures as `name = value` lines (and the `t_*` times they come from).

    signoff sim -j 2 signoff/channel.toml blocksense --corner tt
    signoff sim -j 2 signoff/channel.toml blockloop --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
    signoff sim -j 2 signoff/channel.toml blockloop --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --at cj=50e-15,1e-12
    signoff sim -j 2 signoff/channel.toml blockloop --corner ss_cold --at cj=1e-12 --at hrs=0
    signoff sim -j 2 signoff/channel.toml blocksense --corner ss_cold --samples 30

One line a corner, each figure's value; with `--samples 30`, one line a corner
with each figure's least..greatest (and sigma) over the 30 mismatch samples.
`-j 2` runs two ngspice at a time (one thread each). Each run's deck, cells
and log are in `build/signoff/channel.sim.BENCH/spec/BENCH/CORNER/` (with
`_sample_N` for mismatch).

The decks call the blocks themselves (`sense`, `quench`, `recharge`, their
files `.include`d; `rowdrv` is a listed cell): they measure the blocks'
schematics, never the drawn core's extraction (the sign-off decks in
`benches/` call `core`; `tests/test_decks.py` leaves this folder out). No
`[[spec]]` row names these benches, so `signoff run` does not run them (it
notes "not run, as no row uses them"): CI spends no time on them and does not
see them fail. Run them after changing a block, at every corner, against the
budgets of the channel's architecture, section "Blocks, ports, budgets" (below).

| bench (deck) | block | figures | budget |
|---|---|---|---|
| blocksense (sense.cir) | cells/sense.spice | with `hr` low (runs 1-4): vth_plus, vth_minus, hysteresis (1 us ramps); delay_ns (anode through V_TH+ -> sense at VDD/2, stand-in avalanche into 200 fF, 5 fF on sense); cin0_ff, cin1_ff (anode at 0 V, VDD), cin_ramp_ff (charge over the ramp / VDD); i_static0_na, i_static1_na (anode at 0 V, VDD); i_mph_ua (mph's current at the V_TH+ trip); sense_rise_ps (10-90 %, 5 fF); fall_delay_ns (anode driven VDD -> 0 in 50 ps: through V_TH- -> sense at VDD/2), x_up_ns (anode at 0.1 V -> x at VDD/2), all with `mr` low; the re-arm reset: reset_ns (`mr` at VDD/2 -> sense at VDD/2 with the anode held at VDD), sense_in_mr_max_v (sense from 0.5 ns into `mr` to its end), x_after_v, sense_after_v (the low state after `mr`). With `hr` high (runs 5-7, `_hr`): vth_plus_hr, vth_minus_hr, hysteresis_hr (4 ms ramps: x's pull-up is 0.07-0.5 nA at ss_cold), i_up_hr_na, i_lo_hr_na (mn1's current as x falls, rises through VDD/2: the pull-up), cin_ramp_hr_ff, cin0_hr_ff, cin1_hr_ff; delay_hr_ns (anode through vth_plus_hr -> sense at VDD/2) with a stand-in of the Delft thesis's SPAD (Mita current, rbrk 5.65 kohm, into 200 fF, cut off below 100 uA): sense_hr_ns (avalanche start -> sense), anode_at_sense_hr_v, cut_hr_ns and anode_cut_hr_v (when and where it stopped itself); reset_hr_ns, sense_in_mr_max_hr_v, x_after_hr_v, sense_after_hr_v, x_end_hr_v, sense_end_hr_v (run 4's reset, and 55 ns after `mr`); i_static0_hr_na, i_static1_hr_na (anode at 0 V, VDD), ib_hr_na (the bias branch's share) | `hr` low: V_TH+ 0.55-0.85 V; V_TH- >= 0.25 V; hysteresis >= 0.2 V; delay <= 0.3 ns; Cin <= 10 fF; no static current. `hr` high: V_TH+ <= 0.52 V; V_TH- >= 0.2 V; `mr` resets the trigger; static current well under 1 uA at ff_hot; Cin as with `hr` low |
| blockquench (quench.cir) | cells/quench.spice (+ recharge as load) | sense_to_pg_ns, sense_off_pg_ns, pg_fall_ps; mr_to_pg_ns (interlock), ng_to_pg_ns, ng_hold_ok (1: pg held high while ng is high, falls only once ng is low); mq_time_ns (MQ takes 250 fF + recharge from 1.0 to 1.2 V); c_mq0_ff, c_mq1_ff (MQ's drain, anode at 0 V, 1 V); leak_mq_na; cin_sense0_ff, cin_sense1_ff (load on sense); c_pg_off_ff, c_pg_on_ff (pg's load: MQ's gate and the NAND's drains); q_pg_fc, e_pg_pj (gate charge of one event: the block's supply charge while pg rises on `mr`, the anode at VDD) | sense -> pg <= 0.5 ns; MQ 1.0 -> 1.2 V <= 0.3 ns; drain <= 20 fF; MQ off while mr, on again only once ng is low |
| blockrecharge (recharge.cir) | cells/recharge.spice (+ quench for pg) | mr_to_ng_ns (incl. interlock), mr_to_pg_ns (its interlock part), ng_rise_ps, mr_time_ns (ng at VDD/2 -> 250 fF anode at 0.12 V), mr_to_a012_ns, ng_fall_ns, ng_max_pglow (ng while pg is held low); c_rech_ff, c_rech_1g_ff (MR's drain and the keeper at 10 MHz, 1 GHz); c_ng_off_ff, c_ng_on_ff (ng's load: MR's gate and the driver's drains); q_ng_fc, e_ng_pj (gate charge of one recharge: the block's own supply charge over an `mr` pulse); ik_vdd_ua, ik_01_ua (keeper, anode at VDD, 0.1 V); leak_mq_na; leak_mr_na (MR off, anode at VDD, keeper held off); keeper_ratio (ik_01 / leak_mq) | mr -> ng <= 0.6 ns; MR 250 fF VDD -> 0.12 V <= 0.6 ns; keeper >= 10x MQ's leakage at ff_hot; keeper <= 2 uA |
| blockrowdrv (rowdrv.cir) | cells/rowdrv.spice | rise_ns, fall_ns (10-90 % into crow, 300 fF), tpd_r_ns, tpd_f_ns; energy_pj (one rise and one fall from VDD, with the row's CV^2), cv2_pj; cin_dead0_ff, cin_dead1_ff; leak_na | 10-90 % <= 0.5 ns; <= 1.3 pJ an event at tt, <= 1.5 pJ at ff_hot |
| blockloop (loop.cir) | sense (with `mr`) + quench + recharge on the Verilog-A bench SPAD (cj, ca, rbrk from the corner: `--at cj=1e-12`); `hrs` = 1 (default): the `hr` mode's stand-in, today's sense tripping at 0.52 V (its input at the anode + its corner's V_TH+ - `vth_hr`, a bench source; 7.5 fF on the anode for its input); `--at hrs=0`: today's threshold | vth_shift; quench_ns (onset through ilatch -> anode at vex), recharge_ns (one 2 ns clock of `mr` at VDD/2 -> anode 0.12 V), mr_to_ng_ns, sense_fall_margin_ns (sense falls before ng; with the re-arm reset sense falls early in `mr`), va_max, va_after_max, held (1: after `mr` the anode stays below 0.12 V, then sense low, MQ and MR off), quench2_ns and second_sensed (a second photon), serves (1: all met) | the specification's quench <= 3 ns, recharge <= 2 ns, at cj 50 fF to 1 pF with `hrs` = 1 (the channel's architecture, section "SPADs of the Delft thesis's kind, and the row driver drawn (stage 6)"); with `hrs` = 0 a figure (the largest cj served); the time budgets (quench <= 1.8 ns, recharge <= 1.2 ns) at the bench SPAD's 150 fF |
| blockhold (hold.cir) | the port `hold` of cells/quench.spice and cells/recharge.spice (+ sense for the static current) | hold_to_pg_ns, hold_to_anode_ns (hold at VDD/2 -> 250 fF anode from 0 V to VDD - 0.1 V, sense low); mr_to_pg_hold_ns, mr_to_ng_hold_ns, ng_hold_ok_hold (the interlock with hold high); ik_hold_pa (keeper, hold high, anode at VDD), ik_vdd_ua, ik_01_ua (hold low); i_held_na (sense, quench and recharge held off: hold high, mr low, anode at VDD via MQ), i_armed_na (the same armed) | hold -> anode at VDD - 0.1 V well under 1 ns (issue 12; the channel's off -> quenched: 3 clocks + 3 ns); interlock as blockquench; held-off static current well under 0.1 uA |

The stand-in SPAD in the sense, quench, recharge and hold decks is bench
sources and capacitors; the loop deck and the channel
benches use the Verilog-A SPAD (benches/common/spad.inc), which needs
build/models/spad.osdi (`make spad`).
