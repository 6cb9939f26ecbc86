# klaxon-quench: datasheet

One photon-counting channel for one single-photon avalanche diode (SPAD) on
SKY130 (sky130A, 1.8 V devices only), for the pixel array of an NV-centre
magnetometer. It senses an avalanche on the SPAD's anode, quenches it
actively within 3 ns, holds the SPAD off for a programmed dead time counted
on a 500 MHz clock (fine range: 2 ns steps; coarse range: 16 ns steps),
recharges it, and marks each counted event with one pulse on its row
output, the only driver of the row line that the neighbouring pixels load. The sense, quench and recharge core is drawn (414 um^2); the hold-off
logic is SystemVerilog on sky130_fd_sc_hd cells, placed and routed by the
stock OpenROAD flow.

Every figure here is simulated (ngspice 45 with the kit's models, the core
extracted, the bench SPAD of the specification); nothing has been measured
on silicon. Each figure names the run that made it.

## Pins

| pin | direction | what |
|---|---|---|
| anode | analog in/out | the SPAD's anode. The channel holds it at 0 V when armed (keeper), pulls it to VDD to quench, and back to 0 V to recharge. Front-end capacitance 36.7 fF at tt (34.6 to 38.5 fF over the corners), extracted (`signoff sim signoff/core.toml coreload` at the five corners on the stage 6 core, the layout of commit 9b48c54; 26.1 fF before the switches grew for 1 pF junctions). |
| row | out | the row line: high from avalanche onset (at once, when armed) until re-armed. A push-pull output (`cells/rowdrv.spice`), the only driver of its line; the fifteen neighbouring pixels load it as capacitance (300 fF in the benches). Never tie two channels' row outputs together: their drivers would fight and no count would show. |
| clk | in | the free-running 500 MHz clock (period 2.0 ns). Only the logic's main clock gate sees it; load: one sky130_fd_sc_hd__dlclkp_4 CLK pin (4.9 fF in the tt Liberty). |
| rst_n | in | reset, active low, asynchronous assert; its release is synchronised on the gated clock (two clocks), then the channel recharges for one clock and is armed, with no count of its own (section "Timing: dead time and codes", Reset). Hold it low until VDD and the cathode supply are up. |
| dly[4:0] | in | delay code: `rch` (the recharge pulse) starts dly steps after the event is synchronised. Asynchronous, quasi-static. |
| wid[4:0] | in | width code: the recharge pulse lasts max(wid,1) steps. Asynchronous, quasi-static. |
| coarse | in | range: 0 = fine (step 2 ns, one clock), 1 = coarse (step 16 ns, eight clocks). Asynchronous, quasi-static. |
| off | in | force-off, asynchronous: while high the SPAD is held below breakdown (the anode at VDD) and no new event starts (section "Force-off input `off`"). |
| hr | in | static: the sense trigger's threshold. Low: V_TH+ 0.73 to 0.78 V, the specification's mode. High: V_TH+ 0.36 to 0.44 V for SPADs of high series resistance (first cut: slow near its trip; section "Which SPADs the channel serves"). Set it with the channel idle. The trigger's own static current at ff_hot, anode at 0 V: 245 nA with it high, 161 nA low (blocksense). |
| VDD, VSS | supply | 1.62 to 1.98 V; one ground, which also taps the substrate. |

The SPAD's cathode is a bench supply at vbd(T) + vex; it must come up after
VDD (with VDD at 0 V, MQ's n-well diode clamps the anode at VDD).

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.80 V | 1.98 V |
| temperature | -20 C | 25 C | 85 C |
| clock | | 500 MHz (2.0 ns) | |
| excess bias vex | | 1.2 V | |
| SPAD (bench model) | | rbrk 2 kohm, cj 150 fF, ca 50 fF, ilatch 100 uA, vbd 12.0 V at 25 C (8.455e-4 /C) | |

The corners of every figure: tt (1.80 V, 25 C); ss_cold (1.62 V, -20 C);
ss_hot (1.62 V, 85 C); ff_hot (1.98 V, 85 C); sf_cold (1.98 V, -20 C). The ss
corners take the kit's high resistance and capacitance, ff_hot the low.

## Figures

Every row of both sign-off configurations, from the sign-off's own values
(`signoff run signoff/channel.toml` and `signoff run signoff/core.toml`),
written by `docs/make_datasheet.py`: the specification's rows (the locked
limits files) and the project's own rows. No figure of a row is typed
anywhere else in this datasheet.

<!-- figures: begin -->
Made by `docs/make_datasheet.py` from the `spec/values.csv` files of bash .ci/run on a clean clone of commit 300e856 with the shared documents beside it and an empty HOME (2026-12-25, 8 cores, 58.3 min, 410.9 core-minutes, exit 0; signoff/core.toml SIGNOFF PASS, signoff/channel.toml SIGNOFF OPEN: only the rows listed in signoff/pending missed) (commit 300e856).
Least, typical and greatest are over every corner, event and mismatch sample the row names;
typical is the value (or range of values) at tt. Rows of a command that no simulation corner
bears on (the logic bench, the flow) carry the label tt; the flow's slacks are the worst over
its own slow and fast corners (the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty).
Every [[spec]] row of both configurations is here: the locked limits files' rows, then each
configuration's own rows (marked "own row": the project's, not in the locked file).

| row | condition | limit | least | typical (tt) | greatest | nearest its limit at | status | configuration, bench, corners |
|---|---|---|---|---|---|---|---|---|
| count_every_avalanche | events counted at the row output over avalanches of a seeded photon train, logic through d_cosim | = 1 | 1 | 1 | 1 | tt | met | `signoff/channel.toml`, train: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| photon_train_avalanches | avalanches in that train, so that the ratio above is taken over a real train | >= 40 | 90 | 90 | 90 | tt | met | `signoff/channel.toml`, train: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| rearm_every_event | events not re-armed within (dly+wid) x step + 8 ns of onset, where no new avalanche began first | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml`, train: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| photons_under_mr | photons of the train that arrive while the recharge switch is on, so late avalanches are tested | >= 3 | 16 | 18 | 18 | ss_cold | met | `signoff/channel.toml`, train: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| photons_after_rearm | photons of the train that arrive within 1 ns after re-arm | >= 3 | 5 | 5 | 6 | tt | met | `signoff/channel.toml`, train: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| rearm_after_reset | 1 when, after power-up and reset, the channel is armed and counts the next photon | >= 1 | 1 | 1 | 1 | tt | met | `signoff/channel.toml`, reset: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| quench_time | avalanche onset to the anode reaching the excess bias | <= 3 ns | 0.89 | 0.9966 | 1.208 | ss_cold | met | `signoff/channel.toml`, quench: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| quench_time_mismatch | the same, over 30 mismatch samples at every corner | <= 3 ns | 0.8495 | 0.9686 to 1.031 | 1.259 | ss_cold sample 10 | met | `signoff/channel.toml`, quench: tt, ss_cold, ss_hot, ff_hot, sf_cold, 30 samples |
| recharge_time | recharge pulse start to 90% of the excess bias | <= 2 ns | 0.3214 | 0.4032 | 0.5646 | ss_cold | met | `signoff/channel.toml`, recharge: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| recharge_time_mismatch | the same, over 30 mismatch samples at every corner | <= 2 ns | 0.3188 | 0.3997 to 0.4083 | 0.5719 | ss_cold sample 26 | met | `signoff/channel.toml`, recharge: tt, ss_cold, ss_hot, ff_hot, sf_cold, 30 samples |
| dead_time_fine_d4 | onset to re-armed, fine range, delay 4, width 1, at every event phase tried | 10 to 18 ns | 13.56 | 13.8 to 15.54 | 16.29 | ss_cold | met | `signoff/channel.toml`, deadfine: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| dead_time_fine_d31 | onset to re-armed, fine range, delay 31, width 1 | 64 to 72 ns | 67.8 | 68.04 to 69.53 | 70.04 | ss_cold | met | `signoff/channel.toml`, deadfine: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| dead_time_coarse_d4 | onset to re-armed, coarse range, delay 4, width 1 | 80 to 88 ns | 83.81 | 84.04 to 85.54 | 86.07 | ss_cold | met | `signoff/channel.toml`, deadcoarse: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| dead_time_coarse_d31 | onset to re-armed, coarse range, delay 31, width 1 | 512 to 520 ns | 515.8 | 516 to 517 | 517.6 | ss_cold | met | `signoff/channel.toml`, deadcoarse: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| idle_current | 1.8 V supply current, armed, bench clock running at 500 MHz, from a transient | <= 20 uA | 3.267 | 3.267 | 3.267 | tt | met | `signoff/channel.toml`, idle: tt |
| energy_per_count | energy from the 1.8 V supply per counted avalanche above idle, 20 ns hold-off | <= 15 pJ | 13.57 | 13.57 | 13.57 | tt | met | `signoff/channel.toml`, energy: tt |
| stopped_clock_current | 1.8 V supply current, armed, bench clock stopped (stretch) | <= 5 uA | 0.7541 | - | 0.7541 | ff_hot | met | `signoff/channel.toml`, stopped: ff_hot |
| min_fine_dead_time | shortest fine-range dead time, onset to re-armed, at the worst event phase (stretch) | <= 8 ns | 7.874 | 7.874 | 7.874 | tt | met | `signoff/channel.toml`, deadmin: tt |
| model_dead_time_agreement | largest \|model - transistors\| dead time at the same event phase, over the codes and phases run | <= 1 ns | 0.002858 | 0.01216 | 0.04579 | ss_cold | met | `signoff/channel.toml`, modelagree: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| model_count_rate | \|counted rate - n/(1+n tau)\| / (n/(1+n tau)) at 3 Mc/s and 20 ns hold-off | <= 1 % | 0.4887 | 0.4887 | 0.4887 | tt | met | `signoff/channel.toml`, modelrate: tt |
| model_count_rate_photons | photons in that run | >= 1e+05 | 1e+06 | 1e+06 | 1e+06 | tt | met | `signoff/channel.toml`, modelrate: tt |
| logic_bench_failures | logic_bench_failures | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml`, logicbench: tt |
| logic_bench_checks | self-checked dead times and counts in that bench | >= 100 | 1.063e+04 | 1.063e+04 | 1.063e+04 | tt | met | `signoff/channel.toml`, logicbench: tt |
| logic_reset_failures | logic_reset_failures | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml`, logicbench: tt |
| flow_clock_period | flow_clock_period | <= 2 ns | 2 | 2 | 2 | tt | met | `signoff/channel.toml`, flow: tt |
| flow_setup_slack | flow_setup_slack | >= 0 ns | 0.05588 | 0.05588 | 0.05588 | tt | met | `signoff/channel.toml`, flow: tt |
| flow_hold_slack | flow_hold_slack | >= 0 ns | 0.133 | 0.133 | 0.133 | tt | met | `signoff/channel.toml`, flow: tt |
| flow_drc_violations | flow_drc_violations | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml`, flow: tt |
| rearm_margin | re-arm margin: mr falling through VDD/2 less sense falling through VDD/2 (one 2 ns clock of mr) | >= 1 ns | 1.618 | 1.75 | 1.81 | ss_cold | met | `signoff/channel.toml` (own row), recharge: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| rearm_margin_mismatch | the same, over 30 mismatch samples at every corner | >= 1 ns | 1.584 | 1.733 to 1.76 | 1.816 | ss_cold sample 7 | met | `signoff/channel.toml` (own row), recharge: tt, ss_cold, ss_hot, ff_hot, sf_cold, 30 samples |
| rearm_cut_mr | mr cut to 1.0 ns: the anode's highest level from MR's gate off (11.3 ns) to 20 ns | <= 0.12 V | 0.01576 | 0.01576 | 0.06868 | sf_cold | met | `signoff/channel.toml` (own row), recharge: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| photon_under_mr | a photon under MR (11 ns, mr 10-12 ns): mr at VDD/2 falling until the anode reaches vex, so it is quenched and held with sense high, a new event | <= 1.8 ns | 0.966 | - | 1.312 | ss_hot rbrk=2000 | met | `signoff/channel.toml` (own row), recharge: ss_hot, at rbrk = 1000, 2000 |
| powerup_false_counts | counts after the power-up reset's release that no avalanche started (meas/powerup.py) | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), powerup: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| powerup_rearm | power-up reset: rst_n's release (VDD/2) to armed (anode below 0.1 vex, ng and row below VDD/2) | <= 22 ns | 11.29 | 11.53 | 12.07 | ss_cold | met | `signoff/channel.toml` (own row), powerup: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| powerup_counted | 1 when the first photon after the power-up re-arm gives an avalanche within 1 ns and a row pulse within 3 ns of its onset | >= 1 | 1 | 1 | 1 | tt | met | `signoff/channel.toml` (own row), powerup: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| reset_false_counts | counts after each release of the reset bench that no avalanche started, summed (meas/reset.py) | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), reset: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_to_quenched | `off` at VDD/2 rising to the anode at VDD - 0.1 V, worst of seven rises at six clock phases | <= 9 ns | 4.927 | 5.17 | 5.817 | ss_cold | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| on_to_armed | `off` at VDD/2 falling to re-armed (anode, ng and row low), worst of eight falls | <= 8.5 ns | 6.643 | 6.869 | 7.701 | ss_cold | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_phases | distinct clock phases (at least tclk/16 apart) of the `off` falls whose re-arm was measured | >= 8 | 8 | 8 | 8 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_counted_missed | avalanches that start armed (`off` low) and are not counted within 3 clocks + 2 ns | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_counted_outside | counts with no avalanche of their own, of a held avalanche, or rising while held | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_lockups | `off` falls not re-armed before the next rise, and the final photon not counted or not re-armed | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_held_recharges | mr issued with `off` high and hold set at an earlier edge: an event's recharge that did not wait | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_event_row | counts whose row pulse spans an `off` rise: the deck's `off` rise in an event's hold-off ran | >= 1 | 1 | 1 | 1 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_cut_rows | of those, row pulses that end before their onset + the hold-off | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_long_rows | row pulses longer than their hold-off + 8 ns: a row held high through a window | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| off_unheld_windows | windows with the logic's hold still low 3 clocks + 3 ns after `off` rose | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offgate: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_counted_missed | as off_counted_missed, over a seeded train of `off` windows of 10 to 300 ns with `off` toggled at every phase of an event, the logic through d_cosim | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_counted_outside | as off_counted_outside, over the same train | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_lockups | as off_lockups, over the same train | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_held_recharges | as off_held_recharges, over the same train | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_cut_rows | as off_cut_rows, over the same train | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_long_rows | as off_long_rows, over the same train | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_unheld_windows | as off_unheld_windows, over the same train | <= 0 | 0 | 0 | 0 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_longest_window | the longest `off` window the train ran | >= 299.9 ns | 300 | 300 | 300 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| offtrain_shortest_window | the shortest `off` window the train ran | <= 10.1 ns | 10 | 10 | 10 | tt | met | `signoff/channel.toml` (own row), offtrain: tt, ss_cold, ss_hot, ff_hot, sf_cold |
| held_off_current | 1.8 V supply current held off (`off` high, clock running) less armed idle, each a mean over 60 ns of a transient | <= 0.5 uA | 0.03254 | 0.09706 | 0.09706 | tt | met | `signoff/channel.toml` (own row), heldoff: tt, ff_hot |
| spad_rbrk_hr | hr high, cj 150 fF: served at every rbrk from 0.5 kohm to the Delft thesis's 5.65 kohm | >= 1 | 0 | 0 to 1 | 1 | tt hrv=1 rbrk=5000 | **missed** | `signoff/channel.toml` (own row), spadsweep: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1, at rbrk = 500, 1000, 2000, 3000, 4000, 5000, 5650 |
| spad_cj_hr | hr high, rbrk 2 kohm: served at every cj from 50 fF to 1 pF | >= 1 | 0 | 0 to 1 | 1 | tt cj=1e-12 hrv=1 | **missed** | `signoff/channel.toml` (own row), spadsweep: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1, at cj = 5e-14, 1.5e-13, 3e-13, 5e-13, 7.5e-13, 1e-12 |
| spad_cj | hr low (the specification's threshold), rbrk 2 kohm: served at every cj from 50 fF to 1 pF | >= 1 | 0 | 0 to 1 | 1 | tt cj=1e-12 | **missed** | `signoff/channel.toml` (own row), spadsweep: tt, ss_cold, ss_hot, ff_hot, sf_cold, at cj = 5e-14, 1.5e-13, 3e-13, 5e-13, 7.5e-13, 1e-12 |
| train_hr_counted | hr high, rbrk 5.65 kohm: events counted at the row over avalanches of the seeded train, logic through d_cosim | = 1 | 0.2695 | 0.5785 | 0.866 | ss_cold hrv=1 rbrk=5650 | **missed** | `signoff/channel.toml` (own row), train: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1, at rbrk = 5650 |
| train_hr_avalanches | avalanches in that train | >= 40 | 97 | 121 | 141 | ff_hot hrv=1 rbrk=5650 | met | `signoff/channel.toml` (own row), train: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1, at rbrk = 5650 |
| train_hr_unarmed | events of that train not re-armed within (dly+wid) x step + 8 ns of onset (the rearm_every_event definition) | <= 0 | 14 | 50 | 102 | ss_cold hrv=1 rbrk=5650 | **missed** | `signoff/channel.toml` (own row), train: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1, at rbrk = 5650 |
| min_fine_dead_time_hr | hr high: the shortest fine dead time (codes 0 and 0), worst of eight phases, the logic on transistors | <= 10 ns | 7.338 | 7.874 | 8.602 | ss_hot hrv=1 | met | `signoff/channel.toml` (own row), deadmin: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1 |
| min_fine_dead_time_hr_tt | the same at typical against the specification's 8 ns | <= 8 ns | 7.874 | 7.874 | 7.874 | tt hrv=1 | met | `signoff/channel.toml` (own row), deadmin: tt, at hrv = 1 |
| rearm_margin_hr | hr high: the re-arm margin of rearm_margin (mr falling less sense falling, one clock of mr) | >= 1 ns | 1.619 | 1.751 | 1.811 | ss_cold hrv=1 | met | `signoff/channel.toml` (own row), recharge: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1 |
| rearm_cut_mr_hr | hr high: mr cut to 1.0 ns, the anode's highest level after MR's gate is off | <= 0.12 V | 0.0024 | 0.01633 | 0.06944 | sf_cold hrv=1 | met | `signoff/channel.toml` (own row), recharge: tt, ss_cold, ss_hot, ff_hot, sf_cold, at hrv = 1 |
| core_quench_time | avalanche onset to the anode at the excess bias, on the extracted core alone with the bench SPAD | <= 3 ns | 0.89 | 0.9966 | 1.208 | ss_cold | met | `signoff/core.toml`, corequench: tt, ss_cold, ss_hot, ff_hot, sf_cold |

Not measured by that run: `photon_under_mr_hr`.
<!-- figures: end -->

**The re-arm without a race.** `mr` resets the sense trigger, so `sense` is
low before `mr` ends whatever the anode does. Its rows, rearm_margin,
rearm_margin_mismatch, rearm_cut_mr and photon_under_mr (bench `recharge`,
the extracted core alone with `mr` from a source), are the project's own rows
of `signoff/channel.toml`, not in the locked limits file; their figures are
not typed here: `docs/make_datasheet.py` writes every row of both
configurations, own rows too (marked "own row"), into the table above.

**Power-up and reset.** The own rows powerup_false_counts, powerup_rearm
and powerup_counted (bench `powerup`: the whole channel from VDD at 0 V,
no initial condition, the cathode ramped after VDD, `rst_n` released after
both, one test photon) and reset_false_counts (the reset bench's four
releases) count row pulses after a release that no avalanche started;
`meas/powerup.py` defines them. Their figures are in the table above.

## Timing: dead time and codes

The dead time runs from avalanche onset (the SPAD's current rising through
its latch current) to re-armed (the latest of: anode back below 0.12 V, 90 %
of the excess bias; MR's gate below VDD/2; the row below VDD/2):

    dead time = (dly + max(wid, 1)) x step + latency,   step = 2 ns (fine) or 16 ns (coarse)

- **dly = 0** starts the recharge pulse at the synchronising edge E0 itself;
  **wid = 0** acts as 1 (a recharge always happens).
- **Latency** (every corner, every event phase against the clock): detection
  (onset to `sense`, about 0.3 to 0.5 ns), synchronisation (`sense` to E0:
  more than one and at most two clock periods, plus the clock gate's setup)
  and the edge that ends the recharge pulse to re-armed (clock gate, clock-to-Q,
  the `dead` gate, the row driver and MR's gate: 0.8 to 1.5 ns, the model's
  table). The rows bound it at 0 to 8 ns; the figures above give it at each
  corner.
- **When a code change takes effect.** `dly` and `coarse` are taken at E0, the
  clock edge at which the event's synchroniser captures it; `wid` when the
  recharge pulse starts. A change between an event's onset and its
  synchroniser's capture therefore acts on that event; a change of `wid`
  before the recharge pulse starts acts on the current event too; any later
  change acts on the next event. The codes are asynchronous and meant to be
  quasi-static: a change that lands on the capturing edge may be read torn
  (some bits old, some new), which gives that one event a dead time of some
  code from 0 to 31 in either range, never more than (32 + 32) steps plus the
  latency, and the logic returns to idle after it (the logic bench deposits
  and checks such states; `logic_bench_*` rows).
- **Row output.** The row rises at onset (combinationally, when armed) and
  falls when re-armed: one pulse an event, and at least one clock low
  between events. It is high during reset.
- **Reset** (`rst_n` low): the recharge switch stays off, the row is high,
  and the quench loop stays live, so an avalanche during reset is quenched
  and held (the loop may also come up set at power-up, the anode at VDD).
  The release is synchronised (two gated clocks, R1 and R2 the first two
  edges after it): the row falls at R2, and at R5 the channel recharges as
  after an `off` fall (`mr` for one clock, which also resets the sense
  trigger), the row staying low. It is then armed, whatever the anode did
  in reset: a release makes no count of its own, and an avalanche held
  through reset is lost, not counted. Release to armed: the figures
  powerup_rearm (a power-up from 0 V) and the reset bench's, in the table
  above. With `off` high at the release the channel stays held off.

## Force-off input `off`

One pin, asynchronous, for three uses: a hot pixel masked for good, the
counting windows of a pulsed NV readout (counts only between laser pulses),
and a hold-off longer than the coarse range's 512 ns.

Timing in words (G1, G2, G3, G4: the first gated clock edges after `off`
crosses VDD/2; the logic's clock gate opens on the change at once, so G1 is
the next edge of the 500 MHz clock, within 2 ns plus the gate's setup):

- **`off` rises.** At G1 the logic samples it; at G2 its output `hold` turns
  MQ on (the anode goes to VDD, the SPAD 0.3 V or more below breakdown at
  1.62 V) and switches the keeper off, and the mask keeps `sense` (now high)
  out of the synchroniser and the row; at G3 the gate shuts, and no gated
  clock runs while held. An avalanche sensed before G2 is counted: its event
  runs its hold-off and row pulse to their end, but its recharge waits for
  `off` to fall (the logic withholds its `mr`). An `off` pulse that ends
  before G2 is ignored: the channel goes on counting.
- **While held** the row stays low, photons are lost (the SPAD is below
  breakdown), and the supply current is the armed idle current and at most
  0.5 uA more (the keeper is off; measured below).
- **`off` falls.** At G1 the logic samples it; at G2 `hold` falls and `mr`
  rises for one clock: MR recharges the anode (the recharge also resets the
  sense trigger); at G3 `mr` falls and the channel is armed; at G4 the gate
  shuts. After this recharge the anode does not stay at 0 V: it rises again
  some 40 ns later and falls back slowly, because the keeper's stack, cut
  from VSS while held, charges for the whole window and gives that charge
  back through MK1. The rise grows with the window's length and with the
  charge the stack held when the window began, and it can pass the 0.12 V
  that re-armed means here: 0.076 V at tt after the heldoff deck's 10 ns
  window (a rerun with the anode saved, commit be60a23), 0.197 V at tt in a
  rerun of the same deck on ca710e6 (the SPAD left with about 84 % of its
  excess bias of 1.2 V). Longer windows have not been run here. The row
  stays low throughout. If `off` fell while an event's recharge was
  withheld, that recharge comes three gated edges after the event's end.
  An avalanche after re-arm is counted as usual.
- **Window edges on the clock's grid**: a counting window (`off` low) opens
  at G3 of the fall, 2 to 3 clocks plus the recharge after `off` crosses
  VDD/2 (figure `on_to_armed`), and closes for avalanches sensed after G2 of
  the rise (between 1 and 2 clocks after `off` crosses). Codes and windows
  are independent: `off` does not change `dly`, `wid` or `coarse`.
- **Reset wins**: `off` during reset holds the SPAD off, and a release with
  `off` high leaves it held. If `off` falls during reset, `hold` falls with
  it (the quench loop keeps the anode up) and the release recharges and arms
  the channel, as every release does (section "Timing: dead time and codes",
  Reset).

The figures (own rows of signoff/channel.toml, not in the locked limits;
defined in `meas/offgate.py`'s docstring) are in the table above, from the
CI run it names. Benches: `offgate` (the whole channel on the flow's netlist
after clock-tree synthesis, the core extracted; eight `off` falls at eight
phases of the clock, an `off` rise inside an event, photons held and armed),
`offtrain` (the frontend on transistors, the logic as RTL through d_cosim:
61 windows of `off` from 10 to 300 ns with photons before, inside and after
each, and `off` rising at every phase of an event), and `heldoff` (the
current held off less armed idle, clock running, from one transient, at tt
and ff_hot).

Per corner, from the same CI run (build/signoff/channel/spec/values.csv and
the offgate and heldoff logs):

| figure | bar | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| `off` at VDD/2 rising to the anode at VDD - 0.1 V, worst of 7 rises (ns) | <= 9 | 5.17 | 5.82 | 5.65 | 4.93 | 5.03 |
| `off` at VDD/2 falling to re-armed, worst of 8 falls at 8 clock phases (ns) | <= 8.5 | 6.87 | 7.70 | 7.55 | 6.64 | 6.82 |
| offgate and offtrain: counts missed or outside the windows, lock-ups, recharges while held, cut or long rows, windows not held | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current held off less armed idle, clock running (uA) | <= 0.5 | 0.097 | | | 0.033 | |

Held off, the supply current is 3.38 uA at tt (armed idle 3.28 uA in the same
transient) and 5.16 uA at ff_hot (armed 5.13 uA): the keeper is off and the
gate shut. The energy row is 13.57 pJ an event at tt (core 1.25, row driver
1.12, logic 11.20 pJ).

![offgate at tt: off, hold, the anode, ng and the row](offgate.png)

## Curves

![One cycle at tt: arm, photon, quench, recharge, second photon](quench_recharge.png)

`quench_recharge.png` (`docs/plot_spadsweep.py`, from `make spadsweep`): the
drawn core (extracted) on the bench SPAD at tt, with `mr` from a source as
the logic gives it: arming, a photon at 4 ns, the quench, the recharge pulse
at 16 ns, a second photon at 24 ns; solid for the bench SPAD (rbrk = 2 kohm,
hr low), dotted for rbrk = 5.65 kohm with hr low (never detected), dashed for
5.65 kohm with hr high (detected late, quench over 3 ns: below).

![Dead time less hold-off against code, both ranges](deadtime.png)

`deadtime.png` (`docs/plot_deadtime.py`, from the values of the CI run named
under Figures): each event's dead time less its hold-off (the latency), at
every event phase and corner: 3.6 to 6.3 ns, inside the rows' 0 to 8 ns.
Only the codes d4w1 and d31w1 in each range were simulated on transistors;
the latency does not depend on the code (it lies in the synchroniser and the
re-arm path), and the model's agreement with the transistors (row
model_dead_time_agreement in the table above) covers the codes in between
only through the model.

![Counted rate against incident rate](countrate.png)

`countrate.png` (`model/countrate.py`, `make countrate`; the data in
build/countrate/countrate.csv): the system model (model/channel.sv, the same
hold-off RTL inside, its SPAD and anode times from the transistor-made corner
table model/params.csv) at tt, seeded Poisson trains of 20,000 photons a
point from 0.1 to 50 Mc/s, fine range d9w1 (20 ns hold-off) and coarse range
d4w1 (80 ns), against n/(1+n tau) with tau the model's mean dead time (24.8 ns
and 84.5 ns). At high rates the counted rate lies above that curve: a photon
that arrives after the SPAD is live again but before the channel is re-armed
(at tt the SPAD is live again 1.0 ns after the recharge switch turns on, and
the channel re-arms 1.0 ns after the recharge pulse ends: a window of about
2 ns with wid = 1) avalanches, is held, and is counted at re-arm, so the
channel is slightly less than non-paralysable. At 3 Mc/s with 20 ns hold-off
over 1,000,000 photons the difference is the figure of row
model_count_rate in the table above (limit 1 %).

The plot's second panel is the gated case (`make countrate`; the data in
build/countrate/countrate_gated.csv): the force-off input `off` low for
300 ns counting windows between 300 ns held with `off` high, photons arriving
throughout, fine d9w1, 2,000 to 50,000 windows a point (about 2,000 counts
or more), against n T/(1 + n tau), T the window less the off-recharge's
re-arm (295.5 to 295.8 ns) and tau the model's mean dead time inside a window
(24.8 ns), and the same with the term of a window that starts armed,
x^2/(2 (1 + x)^2) with x = n tau. The model counts within 2.3 % of the latter
up to 10 Mc/s (the counting statistics of ~2,000 counts: ~2 %) and 2.5 to
4.5 % above it from 20 to 50 Mc/s: an avalanche whose onset lies just after
`off` rises, before the logic's second gated edge, is counted as an event
under way (the column `outside`: 9 at 0.1 Mc/s, 116 at 50 Mc/s), and the
formula does not hold that term. Every held stretch held (column `unheld`:
0 at every rate). Run on the corner table of the force-off logic (commit
9169fbb) with the model of 50b8d2d (`make countrate`).

![The drawn core](core_layout.png)

`core_layout.png` (`layout/plot.py`, `make layout-png`): the drawn core, one
PMOS row over one NMOS row; MQ and MR share the anode as their middle drain.

## Which SPADs the channel serves

The bench SPAD's series resistance rbrk was swept from 0.5 to 5.65 kohm (the
value of the Delft thesis's SPAD, appendix A.2) with cj at 150 fF, and its
junction capacitance cj from 50 fF to 1 pF with rbrk at 2 kohm, at all five
corners and in both threshold modes (`hr` low, `hr` high), on the drawn core
(extracted) with the recharge pulse from a source (`make spadsweep`: bench
`spadcurve`, the deck of `spadsweep`, `signoff sim ... [--at hrv=1] --at
rbrk=...` and `--at cj=...`; figures in build/spadsweep/sweep.csv; run on
commit 10dbbbb's core, 2026-12-24). "Serves" means: the avalanche is
detected (`sense` rises within 5 ns of onset), quenched within 3 ns,
recharged within 2 ns by one 2 ns clock of `mr`, and the core is armed
again and detects a second photon. The coarser sweeps of CI's rows
spad_rbrk_hr, spad_cj_hr and spad_cj (`python3 -m meas.spadrange` prints
them after `signoff run`) gave the same bounds at their points.

![SPAD sweep: quench time against rbrk and cj, both modes](spadsweep.png)

| mode | corner | rbrk served up to (cj 150 fF) | quench there | next rbrk step | cj served up to (rbrk 2 kohm) | quench at 1 pF | recharge at 1 pF |
|---|---|---|---|---|---|---|---|
| hr low | tt | 4.25 kohm | 2.14 ns | 4.5 kohm: not detected (self-quenched at 0.754 V) | 900 fF | 3.08 ns | 0.71 ns |
| hr low | ss_cold | 3.75 kohm | 2.30 ns | 4 kohm: quench 4.40 ns | 750 fF | 3.61 ns | 0.91 ns |
| hr low | ss_hot | 4.5 kohm | 2.89 ns | 4.75 kohm: not detected | 750 fF | 3.30 ns | 0.99 ns |
| hr low | ff_hot | 4.5 kohm | 1.94 ns | 4.75 kohm: not detected | 1 pF | 2.80 ns | 0.60 ns |
| hr low | sf_cold | 4.5 kohm | 2.32 ns | 4.75 kohm: not detected | 1 pF | 2.89 ns | 0.59 ns |
| hr high | tt | 4.75 kohm | 2.74 ns | 5 kohm: quench 3.84 ns | 900 fF | 3.02 ns | 0.71 ns |
| hr high | ss_cold | 4 kohm | 2.46 ns | 4.25 kohm: quench 3.04 ns | 750 fF | 3.54 ns | 0.91 ns |
| hr high | ss_hot | 4.75 kohm | 2.85 ns | 5 kohm: quench 3.59 ns | 750 fF | 3.27 ns | 0.98 ns |
| hr high | ff_hot | 5 kohm | 2.05 ns | 5.65 kohm: quench 3.88 ns | 1 pF | 2.64 ns | 0.60 ns |
| hr high | sf_cold | 5 kohm | 2.54 ns | 5.65 kohm: not detected | 1 pF | 2.80 ns | 0.59 ns |

Rbrk steps were 0.5, 1, 2, 3, 3.5, 3.75, 4, 4.25, 4.5, 4.75, 5 and 5.65 kohm;
cj steps 50, 100, 150, 200, 300, 400, 500, 600, 750, 900 fF and 1 pF.

**When to set `hr`.** With `hr` low the sense trigger trips at V_TH+ 0.73
to 0.78 V (0.76 to 0.81 V over mismatch at ss_cold): the specification's
mode, in which every specification row is signed off. With `hr` high it
trips at 0.36 to 0.44 V (at most 0.45 V over mismatch at sf_cold) and V_TH-
stays at or above 0.29 V. Set it for a SPAD of high series resistance, whose
avalanche stops by itself before the anode reaches the first threshold: it
serves 0.25 to 0.5 kohm more than `hr` low at each corner. It does not yet
serve the Delft thesis's 5.65 kohm SPAD: this first cut of the mode is slow
near its trip (at an anode of 0.63 V its input draws ~0.4 uA at ss_cold, so
`sense` follows 4.5 ns after the SPAD stops itself at tt and 17 ns at
ss_cold in its block bench), and with the SPAD stopped near 0.64 V the quench
then takes over 3 ns or `sense` does not rise within 5 ns. Nor does it buy
much at 1 pF (3.02 against 3.08 ns at tt). The rows on it stand open in
signoff/pending with their figures; two design attempts are written down in
docs/failures.md. `hr` is static: set it with the channel idle; it moves the
sense threshold and nothing else (the logic does not read it).

**Where the channel stops counting, and why.** A SPAD of high series
resistance is not counted when its avalanche current, about
(vex - v_anode) / rbrk, falls below the latch current (100 uA) while the
anode is still below V_TH+: the avalanche stops by itself (passive
quenching) with the anode near vex - ilatch x rbrk, 0.64 V for 5.65 kohm.
`sense` never rises, no event starts, and the keeper returns the anode slowly
(the dotted curves of quench_recharge.png, section Curves). Just below that bound the quench
is slow, since the anode creeps past V_TH+. The junction capacitance slows
the anode's swings: quench and recharge time grow about linearly with cj.
The switches are sized for 1 pF (MQ 16 um, MR 12 um): the recharge takes
0.99 ns at worst at 1 pF (limit 2 ns). The quench at 1 pF misses the 3 ns at
tt, ss_cold and ss_hot in both modes: before `sense` can trip, the avalanche
itself must lift the anode through rbrk, rbrk x (cj + ca + front end) x
ln(vex / (vex - V_TH+)), about 2.6 ns at 1.2 pF and 0.8 V (design review
V3), a term no switch removes; the hr mode's lower threshold would shorten
it, were its trigger faster. The SPAD's charge per avalanche grows with cj
(0.14 pC at 50 fF to 0.97 pC at 1 pF at tt), and so does afterpulsing,
which the bench SPAD does not model.


## Runs left undone

Said plainly, what was not run for this datasheet:

- **No silicon**: every figure is simulated.
- **Codes on transistors**: only d0w0 (tt), d0w1, d4w1 and d31w1 (fine) and
  d4w1 and d31w1 (coarse), at the phases the decks sweep (8, 4, 4 and 2 a
  code). Other codes were run only on the RTL (the logic bench, zero delay)
  and in the model.
- **Force-off**: offgate, offtrain and heldoff were not run over mismatch;
  heldoff only at tt and ff_hot; `off` rising at every phase of an event
  and windows of 10 to 300 ns only in offtrain (the logic as RTL through
  d_cosim), the flow's netlist only in offgate (eight falls, one rise in an
  event); `off` in reset on transistors only as offgate's release with
  `off` high (the other reset cases in the logic bench, zero delay). The
  gated count-rate curve is the model's, not a transistor run.
- **Power-up**: one sequence on transistors (bench `powerup`: VDD from 0 V
  over 2 ns, the cathode from 0 V over 50 ns after it, `rst_n` released at
  62.4 ns), at the five corners. No slower VDD ramp was run on this logic
  (the report that found the count of its own saw it with a 2 us ramp too,
  on the logic before the fix), and no 1 us cathode ramp (some 10
  core-minutes a corner). Reset's other cases on transistors are the reset
  bench's four.
- **Supply and temperature** only at the five corners; no sweep between them.
- **Mismatch** only for quench and recharge (30 samples at each corner). The
  dead-time, train, reset, idle and energy decks were not run over mismatch;
  the block decks (benches/blocks/) were run over 30 mismatch samples at
  the five corners in the second stage; in this one only the sense block's
  (blocksense at the five corners, and over 30 samples at ss_cold, ss_hot and
  ff_hot) and blockloop at the five corners, after `mr` began to reset the
  trigger. The sense trigger's delay is 0.289 ns at the worst of 30 samples
  at ss_cold against its 0.3 ns budget (0.263 ns nominal).
- **idle_current and energy_per_count** only at tt, stopped_clock_current only
  at ff_hot, min_fine_dead_time only at tt (the specification's corners).
- **The row driver** and the bench's kit cells (clock buffer) on their
  schematics; the logic is the flow's netlist after clock-tree synthesis
  without its routed wiring (the drawn core is extracted, capacitance only).
- **The flow's slow corner**: 500 MHz is met in the kit's ss_n40C_1v60
  Liberty on the routed block (row flow_setup_slack in the table above;
  logic attempt 6). No transistor run was made at -40 C or 1.60 V; the
  transistor benches run the specification's slow corners, ss_cold (-20 C,
  1.62 V) and ss_hot.
- **The SPAD sweep** (rbrk, cj) was made on the core alone with `mr` from a
  source, not on the whole channel; the excess bias was not swept.
- **Afterpulsing, crosstalk, dark counts** are outside the bench SPAD's model.
- The model's count rate is at tt only (the specification's row); its agreement
  with the transistors is at every corner, for d4w1 in both ranges.

Runs behind the other sections: `make spadsweep` on commit 25f98e1 (the
redrawn core whose `mr` resets the sense trigger, device bypass off;
2026-12-23), whose core cells, layout and spadsweep bench later commits hold
unchanged; `make countrate` on model/params.csv as regenerated by
`make model-params`'s steps (modelchar at the five corners with `-j 5`,
modelcharcosim at tt, `model.characterise collect`) on logic attempt 6
(the table's header names its commit; 2026-12-23).
