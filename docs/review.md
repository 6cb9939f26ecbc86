# Review table

Each finding of the design review (one of the project's shared documents):
of its section "Design review of the plan (before any circuit)" (R1 to R11),
of the second review of the plan (C1), of the review of the plan for the drawn
core, the model and the flow (S1 to S5), of the review of the landed channel
and of the plan for stages 4 to 6 (D1 to D4, T1 to T5), and of the third
review, of the landed sign-off stage and of the plan for attempt 6 and the
drawn row driver (U1 to U4, V1 to V5), with what covers it here and its
status. "Met" means the named row or test passed in the run named in the
README's results table; nothing here was judged by reading alone. "See the
lead's run: pending" marks a row whose figures come from the lead's run of
this stage and are not in yet.

| id | finding, in short | covered by | status |
|---|---|---|---|
| R1 | free-clocked sync flops overdraw idle current | rtl/holdoff.sv: only `u_cg_main` (a dlclkp_4 since issue 11; an sdlclkp_4 before) sees `clk`; row `idle_current` (bench idle, on the flow's netlist after clock-tree synthesis); tests `tests/test_holdoff.py` (only one cell on `clk`, on the Yosys netlist and on the flow's); planted faults `state_on_free_clock` (106.5 uA at tt) and `sync_on_free_clock` (79.0 uA at tt: the tree builder buffers the free clock for its flops, so it is no longer a listed miss), both caught by `idle_current`, and `sync_on_free_clock_structure` by the own test | met at tt (3.24 uA) |
| R2 | a lost cycle after E0 breaks every dead-time row at ss | no cycle lost after E0 (look-ahead `hit` flop, a down counter); benches deadfine (8 phases 250 ps apart a code), deadcoarse (4 and 2 phases), rows `dead_time_*` at five corners, on the flow's netlist after clock-tree synthesis | met at all five corners (README's run); the flow's setup slack at the kit's ss_n40C_1v60 Liberty is +0.056 ns (flow_setup_slack, met; D1, U1) |
| R3 | a photon under the recharge pulse drives charge through MR | MR on for the first clock of `rch` only (`mr`); train bench counts `photons_under_mr` (row, >= 3) and prints `max_charge_pc` (at most 1.16 pC) | met at all five corners |
| R4 | `dead` following `sense` merges two avalanches into one row pulse | `dead = busy | (sense & armed_q) | reset_active`; train bench counts row pulses of >= 1 ns parted by gaps of >= 1 ns, prints `shortest_gap_ns`; planted fault `dead_follows_sense` (caught by the logic bench: 470 failures) | met at all five corners; shortest gap 1.97 ns |
| R5 | reset holding MR on latches the SPAD through MR | reset keeps `rch`, `mr` low, the quench loop live; bench reset (four cases), row `rearm_after_reset`; the logic bench's reset checks (row `logic_reset_failures`), planted fault `reset_holds_mr` (2406 reset failures) | met at all five corners; logic bench 0 reset failures |
| R6 | "armed before the next photon" fails on deliberate dead-time photons | unarmed = not re-armed within hold-off + 8 ns of the event's start unless a new avalanche began first (meas/train.py); rows `rearm_every_event`, `photons_under_mr`, `photons_after_rearm` | met at all five corners |
| R7 | asynchronous code changes tear codes, hang the FSM | codes loaded at E0 (dly, coarse) and at the rch rise (wid), a counter that wraps and never stalls; the logic bench tb/holdoff_tb.sv as sign-off bench `logicbench` (both ranges, codes 0, 1, 4, 31 and random, changes during a dead time and at E0, sense at every phase and in `rch`, reset in every state, deposited random states back to IDLE within the bound; 8068 checks); deadfine prints `d0w1_ns` at every corner | met (0 failures); one state that only an upset reaches (armed_q set during a hold-off) closes the gate until the next input: left out of the bench, said in its comments and docs/failures.md |
| R8 | model against transistors near the capture boundary | model/params.csv holds each corner's capture offset, found by bisection on transistors (model/characterise.py, bench modelchar, 7.8 ps spans); modelagree runs d4w1 in both ranges at the boundary +-100 ps and mid-cycle | met at all five corners: 0.046 ns at worst (README's run; capture offsets measured 60 ns after a conditioning event since attempt 6, and the first event of each range compared at that history since issue 24) |
| R9 | rate row biased by photons between live-again and re-armed | the model carries the live-again time; modelrate runs 1,000,000 photons | met: 0.55 % (limit 1 %) |
| R10 | energy stack over the first budget | energy bench with a split by cell (`core_pj`, `rowdrv_pj`, `logic_pj`), on the flow's netlist | met at tt: 12.00 pJ (README's run); the logic (10.08 pJ, about 0.78 pJ a cycle) is over its 0.6 pJ a cycle budget (`logic_energy` in signoff/pending) |
| R11 | CI time | measured core-minutes per bench and per CI phase (README) | see README and S5 |
| C1 | second review, case 1: an avalanche that starts in a long `rch` after MR has turned off is lost, because MQ is held off for all of `rch` and the keeper lets `sense` fall before `rch` ends | fixed: MQ is held off only while `mr` is high or MR's gate `ng` is not yet low (cells/quench.spice, port `mr` in place of `rch`); a later avalanche is quenched by MQ and held until `rch` ends, then taken as a new event. The train runs fine d9w1, coarse d1w1 and coarse d1w31 (496 ns `rch`) segments | met at all five corners (count_every_avalanche) |
| S1 | `core` listed with its layout while the decks call sense, quench and recharge one by one: every row stays on the schematic | every sign-off deck calls `core` (quench, recharge, energy directly; the channel decks through cells/frontend.spice); `tests/test_decks.py` fails when a deck under benches/ (block decks aside) or a channel top calls a block of the core, and finds the planted case tests/cases/deck_calls_blocks.sp | met: in the README's run every deck simulates the core's extraction (its notes name only the row driver and the bench's kit cells as simulated with no layout extracted), and the quench figures moved from the schematic's (1.017 ns at ss_cold) to the extraction's (1.133 ns) in stage 2's run; 1.183 ns on the redrawn core in the README's run |
| S2 | the model's table leaves out the clock-edge-to-re-armed delay | model/params.csv holds each corner's edge-to-re-armed delay (rearm_ns: 0.83 to 1.66 ns), measured on the same netlist; the model's dead time ends there | met: modelagree at every corner within 0.071 ns |
| S3 | `sync_on_free_clock` is a true listed miss, so "only out-of-reach and tool: rows pending" could never close | `state_on_free_clock` gives `idle_current` its catch; on the flow's netlist `sync_on_free_clock` is caught too (79.1 uA) | met: both caught; no listed miss remains |
| S4 | the stock flow's clock tree could eat the energy margin | the tree builder leaves the RTL's own clock cells as drawn (flow/orfs/pre_cts.tcl), CTS_BUF_LIST clkbuf_2 for any other clock net, no dummy loads | met on the post-CTS netlist: energy_per_count 11.87 pJ, idle_current 3.24 uA at tt |
| S5 | CI's core-minutes counted deck runs only | every CI phase is timed by `meas/ci_phase.py` and tabled by `meas/core_minutes.py` | 144.0 core-minutes and 27.4 min on 8 cores for the whole CI (README's measured table) |
| D1 | flow_setup_slack -0.265 ns at ss_n40C_1v60 after three attempts | attempt 4 (docs/failures.md, "Logic, attempt 4 (issue 11)"): u_cg_main a dlclkp_4 whose GATE is one nand3 of s2n, armed_q and `~sense & rst_n` (the main gate's loop from -0.16 to +0.25 ns routed); flops without an asynchronous reset where a synchronous clear serves; the counter's load chosen last; attempt 5 in scratch copies (best -0.062 ns with two more flops on the step clock, not taken as it did not close); row `flow_setup_slack` (bench flow), `make logic-sta` | met in attempt 6 (U1): +0.078 ns at ss_n40C_1v60 in the README's run (hold +0.108 ns, DRC 0); `make logic-sta` +0.041 ns (holdoff_sta closed, its test no longer an expected failure) |
| D2 | re-arm race: `mr` ends only 0.22 to 0.33 ns after `sense` falls at ss_cold | `mr` resets the sense trigger (cells/sense.spice: mpr pulls x high, the footer mnf turns mn1 off, while `mr` is high; nothing added on the anode), core redrawn (signoff/core.toml); recharge bench (benches/recharge.sp) prints `margin_ns` at every corner and sample and gains two cases; own rows `rearm_margin` and `rearm_margin_mismatch` (>= 1.0 ns), `rearm_cut_mr` (`mr` cut to 1.0 ns: the anode stays below 0.12 V), `photon_under_mr` (ss_hot, rbrk 1 and 2 kohm); the same deck on 848593f's core misses the first two (0.343 ns at ss_cold; the anode left at 0.73 V) | met at every corner and sample (README's run): margin 1.608 ns at the worst of 150 samples, the cut `mr` leaves the anode at 0.090 V at most, a photon under MR quenched 1.197 ns after `mr` (rbrk 2 kohm); quench_time_mismatch 1.212 ns (1.175 ns before: within the 0.1 ns the issue allowed); core SIGNOFF PASS |
| D3 | device bypass judged on deadfine at tt only | deadfine with and without it at ss_cold and sf_cold, every crossing compared (`meas/compare_crossings.py`, tests/test_compare_crossings.py): up to 190 ps (ss_cold) and 205 ps (sf_cold) against the 10 ps rule, so bypass is off in both configurations (their comments give the figures and commands; docs/failures.md, "Solver: device bypass (issue 11)") | done: bypass off; every row of the README's run is without it |
| D4 | `docs/train_event.png` the first cut's | every committed PNG remade on the design it shows, each naming its run and commit (README and datasheet): train_event.png (`make sim`), core_layout.png, quench_recharge.png and spadsweep.png (`make spadsweep`), countrate.png (`make countrate`), deadtime.png (the CI run's values) | done: each remade in this stage on the design it shows; README and datasheet name each one's run and commit |
| T1 | `off` falling with a bare `mr` stops the clock with MR on, or takes a high `sense` as an event | the off-recharge is a bare `mr` of one gated clock, with both failures closed otherwise (README, "Changes against the channel's architecture"): the held-off mask `hm` holds the gate open on `~off` until the edge after `mr` falls, and `hmc` masks `sense` from the synchroniser and the row until then; rows `on_to_armed` and `off_phases` (bench offgate: `off` falling at 8 phases, the flow's netlist, every corner), `off_counted_outside`, `off_lockups`; the logic bench's force-off part (`off` falling at 8 phases, after events, in reset, short pulses, 400 random toggles) | met in the CI run of 9848282: on_to_armed 7.60 ns at worst (ss_cold) against 8.5, 8 phases, no count outside, no lock-up at five corners; the logic bench 0 failures in 10352 checks |
| T2 | "MR held until `sense` falls" or "MQ off until `sense` falls" fail with a photon under MR | `mr` resets the trigger (D2); recharge case with a photon under MR at ss_hot, rbrk 1 and 2 kohm (row `photon_under_mr`: quenched after `mr`, `sense` high, a new event); the train's `photons_under_mr` with the logic | met at ss_hot with rbrk 1 and 2 kohm (0.794 and 1.197 ns); the train's photons_under_mr 17 to 18 at every corner, all counted; with `hr` high: not built yet (stage 6) |
| T3 | `hr` at V_TH+ <= 0.52 V puts the input NMOS in weak inversion | re-arm rests on the `mr` reset (D2) in both modes; the `hr` devices off the anode (cells/sense.spice: headers and an nA bias, nothing on the anode; Cin 6.4-7.2 fF with hr high, blocksense); rows with `hr` high at every corner on the extracted core: train on the Delft thesis's 5.65 kohm SPAD (train_hr_counted, train_hr_unarmed, train_hr_avalanches), deadmin (min_fine_dead_time_hr, _hr_tt), the recharge deck's re-arm cases (rearm_margin_hr, rearm_cut_mr_hr, photon_under_mr_hr at 1, 2 and 5.65 kohm); anode on the extraction (coreload: 36.7 fF at tt) | thresholds met (V_TH+ 0.36-0.45 V, V_TH- >= 0.29 V at five corners and over mismatch; blocksense). **Not met: the first cut is slow near its trip** (17 ns at ss_cold on the Delft stand-in), so train_hr_counted, train_hr_unarmed and photon_under_mr_hr at 5.65 kohm miss (signoff/pending, with figures); deadmin and the re-arm cases with hr high met (CI run of ca710e6). Two attempts recorded (docs/failures.md) |
| T4 | a one-hot or shift counter overruns energy_per_count | binary down counter kept; no flop or clock cell added on every-cycle clocks in this stage (14 in a fine hold-off, as before; six may be added over stages 4 to 6); row `energy_per_count` on the flow's netlist with its split | met at tt in the CI run of 9848282: energy_per_count 13.11 pJ (core 0.83, row driver 1.10, logic 11.19; the logic over its 0.6 pJ a cycle budget: logic_energy in signoff/pending); added on every-cycle clocks over stages 4 and 5: uwn, z3n (attempt 6), hm, hmn and u_cg_off's clock pin (force-off): five of six |
| T5 | held off with `sense` high holds the main gate open (~170 uA) | the held-off mask chooses the gate's asynchronous term (`~off` when held, so `sense` high does not open it); the keeper off while `hold` (cells/recharge.spice, a series nfet at its VSS end); row `held_off_current` (bench heldoff: held off less armed idle, clock running, from one transient, at tt and ff_hot, bar 0.5 uA); the logic bench's check that no gated clock runs while held and idle | met in the CI run of 9848282: held_off_current 0.085 uA at tt, 0.017 uA at ff_hot (bar 0.5) |
| U1 | flow_setup_slack still -0.127 ns at ss_n40C_1v60 after five attempts; attempt 6 must gain at least +0.05 ns and cost at most +1.0 pJ an event | row `flow_setup_slack` (bench flow); OpenSTA's paths for the committed variant on the routed block in docs/failures.md, "Logic, attempt 6"; row `energy_per_count` with its split (`core_pj`, `rowdrv_pj`, `logic_pj`) on the flow's netlist | met in the README's run: flow_setup_slack +0.078 ns (hold +0.108, DRC 0; attempt 6, commit 154dead, docs/failures.md with OpenSTA's paths: TNS 0, worst armed_q +0.078); energy_per_count 12.00 pJ at tt (core 0.82, row driver 1.10, logic 10.08), +0.13 pJ against 11.87 |
| U2 | benches/deadfine.sp's header called its logic "the Yosys netlist"; the deck runs the flow's netlist after clock-tree synthesis | every deck header under benches/ and benches/blocks/ read against what the deck includes; the channel decks (deadfine, deadcoarse, deadmin, idle, reset, stopped, energy) now name the flow's netlist after clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`) and the core `core` on its extraction; energy says that signoff replaces the Yosys netlist it includes; comments only. `tests/test_decks.py::test_each_header_says_what_the_deck_simulates` (one case a sign-off deck: what its includes reach against what its header says) and `test_the_header_check_finds_a_stale_header` (deadfine's old header, caught). benches/model/event.sp gets its logic through a file written at run time, which the test does not follow | done on wip-review: the tests passed there (`python3 -m pytest -q tests/test_decks.py`); met once they pass in the lead's CI run |
| U3 | the datasheet's table of the re-arm rows was typed from a run | docs/make_datasheet.py writes every [[spec]] row of signoff/channel.toml and signoff/core.toml, read with the files they include, the project's own rows marked "own row", from the run's values (rows without a value named as not measured); the typed table and the prose's typed row figures removed from docs/datasheet.md; `tests/test_datasheet.py::test_own_rows_of_the_configuration` (rearm_margin, an own row, with its values) and `test_own_row_of_a_made_up_configuration` (include order, bar, corners, swept parameter), with the error tests | done on wip-review: the tests passed there; the datasheet's table is still the one made from d240487's run, without the own rows, until it is made again from the values of the lead's run |
| U4 | CI grew from 87.3 to 167 core-minutes; stages 5 and 6 at that rate pass 200 | the README's measured table ("CI time, measured"), each new bench's cost in it; a clean-clone CI at each review, on 8 cores and on two | **not met after stage 5**: 267.9 core-minutes and 45.7 min on 8 cores in the CI run of 9848282 (README's table, each bench with its cost beside the 188.1 run of d283477); two cores not measured (estimated ~134 min, over 120) |
| V1 | force-off: `off`'s change term would open the main gate from a flop on its own gated clock, 2.0-2.3 ns against 1.63 ns at ss_n40C_1v60 | every timed input of u_cg_main's GATE is a flop on gclk_g: s2n and armed_q straight into the nand4, the mask's hm and hmn through one cell each (hmc, on the force-off's own clock, reaches them one gated edge later with no cell); tests/test_holdoff.py::test_every_flop_feeding_the_main_gate_is_on_gclk_g (the Yosys netlist; it fails on a copy with hm on oclk); row `flow_setup_slack` and OpenSTA's paths (docs/failures.md, "Logic, force-off") | met in the CI run of 9848282: flow_setup_slack +0.063 ns; the netlist test passes |
| V2 | attempt 6's named route costs 1.5-2.1 pJ an event, over its +1.0 pJ allowance | the allowance in pJ (at most +1.0 pJ at tt on the flow's netlist); row `energy_per_count` with its split for each accepted variant (docs/failures.md, "Logic, attempt 6") | met: attempt 6 added two flops on every-cycle clocks (uwn, z3n) and kept busy_c as the step logic's copy; energy_per_count 12.00 pJ at tt with its split in the README's run (+0.13 pJ, allowance +1.0) |
| V3 | cj = 1 pF with `hr` low at ss_cold: the SPAD's own rise to V_TH+ takes ~2.6 ns before sense, predriver and MQ | switches sized for 1 pF (MQ 16 um, MR 12 um; blockloop with an ideal 0.52 V trip: 2.42 ns quench, 0.89 ns recharge at the worst corners); the SPAD sweep as rows in both modes at every corner (spad_cj, spad_cj_hr, spad_rbrk_hr), the largest value served printed by `meas/spadrange.py` in CI; `make spadsweep` for the datasheet's curves | recharge met to 1 pF at every corner (0.99 ns at worst); **quench at 1 pF missed at tt, ss_cold and ss_hot in both modes** (3.08/3.61/3.30 ns hr low, 3.02/3.54/3.27 ns hr high; 750 fF served at the slow corners, 900 fF at tt): listed in signoff/pending with its figures (CI run of ca710e6) |
| V4 | stages 5 and 6 at today's rates cost ~233 core-minutes, over 200 | planted faults of stages 5 and 6 aimed at the logic bench; the offgate deck sized to ~10 core-minutes; each bench's cost in the README's measured table; a clean-clone CI at each review, on 8 cores and on two | the planted fault of stage 5 (`sense_while_held`) is aimed at the logic bench (seconds); offgate costs 13.9 core-minutes in CI (over the ~10 planned), offtrain 6.3, heldoff 4.5. **Not met: CI took 267.9 core-minutes** on 8 cores (README, "CI time, measured"): the decks that hold the logic's netlist run 1.25 to 1.37 times as long on the force-off logic (149 kit cells against 121). Not measured on two cores (estimated ~134 min, over 120) |
| V5 | model/params.csv made by hand from one netlist; a drift of the detect or re-arm delay puts events on the other side of the capture edge | model/params.csv remade on the committed logic (`make model-params`, naming its commit); row `model_dead_time_agreement` (bench modelagree) at every corner in CI | met: model/params.csv remade on the force-off logic and core (its header names commit 1d67e6f); it showed the case again (ss_hot a whole clock off, the coarse event 7.5 ns after the gated event's re-arm: docs/failures.md, "Model table on the force-off logic"), fixed by spacing; modelagree 0.057 ns at worst in the CI run of 9848282 |
| P1 | power-up: the quench loop came up set, and the release counted it | reset acts as `off` inside the logic: the release recharges; bench powerup, rows powerup_*, reset_false_counts; logic bench's reset checks | met, five corners (README's run) |

C1 changes the quench port list of the channel's architecture (section
"Blocks, ports, budgets": `sense rch ng pg anode VDD VSS` becomes `sense mr ng
pg anode VDD VSS`) and its section "Operation", step 5 ("`rch` holds MQ off for
its whole length" becomes "`mr` holds MQ off, and MQ turns on again only once
`ng` is low").
