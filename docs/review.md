# Review table

Each finding of the plan's design review (R1 to R11, `design-review.md` in the
project's shared documents), of the second review of the plan (C1) and of the
review of the plan for the drawn core, the model and the flow (S1 to S5), with
what covers it here and its status. "Met" means the named row or test passed
in the run named in the README's results table; nothing here was judged by
reading alone.

| id | finding, in short | covered by | status |
|---|---|---|---|
| R1 | free-clocked sync flops overdraw idle current | rtl/holdoff.sv: only `u_cg_main` (sdlclkp_4) sees `clk`; row `idle_current` (bench idle, on the flow's netlist after clock-tree synthesis); tests `tests/test_holdoff.py` (only one cell on `clk`, on the Yosys netlist and on the flow's); planted faults `state_on_free_clock` (106.6 uA at tt) and `sync_on_free_clock` (79.1 uA at tt: the tree builder buffers the free clock for its flops, so it is no longer a listed miss), both caught by `idle_current`, and `sync_on_free_clock_structure` by the own test | met at tt (3.28 uA) |
| R2 | a lost cycle after E0 breaks every dead-time row at ss | no cycle lost after E0 (look-ahead `hit` flop, a down counter); benches deadfine (8 phases 250 ps apart a code), deadcoarse (4 and 2 phases), rows `dead_time_*` at five corners, on the flow's netlist after clock-tree synthesis | met at all five corners (README's run); the flow's setup slack at the kit's ss_n40C_1v60 Liberty is -0.27 ns (flow_setup_slack, open in signoff/pending) |
| R3 | a photon under the recharge pulse drives charge through MR | MR on for the first clock of `rch` only (`mr`); train bench counts `photons_under_mr` (row, >= 3) and prints `max_charge_pc` (at most 1.14 pC) | met at all five corners |
| R4 | `dead` following `sense` merges two avalanches into one row pulse | `dead = busy | (sense & armed_q) | reset_active`; train bench counts row pulses of >= 1 ns parted by gaps of >= 1 ns, prints `shortest_gap_ns`; planted fault `dead_follows_sense` (caught by the logic bench: 470 failures) | met at all five corners; shortest gap 1.97 ns |
| R5 | reset holding MR on latches the SPAD through MR | reset keeps `rch`, `mr` low, the quench loop live; bench reset (four cases), row `rearm_after_reset`; the logic bench's reset checks (row `logic_reset_failures`), planted fault `reset_holds_mr` (2308 reset failures) | met at all five corners; logic bench 0 reset failures |
| R6 | "armed before the next photon" fails on deliberate dead-time photons | unarmed = not re-armed within hold-off + 8 ns of the event's start unless a new avalanche began first (meas/train.py); rows `rearm_every_event`, `photons_under_mr`, `photons_after_rearm` | met at all five corners |
| R7 | asynchronous code changes tear codes, hang the FSM | codes loaded at E0 (dly, coarse) and at the rch rise (wid), a counter that wraps and never stalls; the logic bench tb/holdoff_tb.sv as sign-off bench `logicbench` (both ranges, codes 0, 1, 4, 31 and random, changes during a dead time and at E0, sense at every phase and in `rch`, reset in every state, deposited random states back to IDLE within the bound; 8068 checks); deadfine prints `d0w1_ns` at every corner | met (0 failures); one state that only an upset reaches (armed_q set during a hold-off) closes the gate until the next input: left out of the bench, said in its comments and docs/failures.md |
| R8 | model against transistors near the capture boundary | model/params.csv holds each corner's capture offset, found by bisection on transistors (model/characterise.py, bench modelchar, 7.8 ps spans); modelagree runs d4w1 in both ranges at the boundary +-100 ps and mid-cycle | met at all five corners: 0.047 ns at worst |
| R9 | rate row biased by photons between live-again and re-armed | the model carries the live-again time; modelrate runs 1,000,000 photons | met: 0.56 % (limit 1 %) |
| R10 | energy stack over the first budget | energy bench with a split by cell (`core_pj`, `rowdrv_pj`, `logic_pj`), on the flow's netlist | met at tt: 11.58 pJ; the logic (9.72 pJ, about 0.75 pJ a cycle) is over its 0.6 pJ a cycle budget (`logic_energy` in signoff/pending) |
| R11 | CI time | measured core-minutes per bench and per CI phase (README) | see README and S5 |
| C1 | second review, case 1: an avalanche that starts in a long `rch` after MR has turned off is lost, because MQ is held off for all of `rch` and the keeper lets `sense` fall before `rch` ends | fixed: MQ is held off only while `mr` is high or MR's gate `ng` is not yet low (cells/quench.spice, port `mr` in place of `rch`); a later avalanche is quenched by MQ and held until `rch` ends, then taken as a new event. The train runs fine d9w1, coarse d1w1 and coarse d1w31 (496 ns `rch`) segments | met at all five corners (count_every_avalanche) |
| S1 | `core` listed with its layout while the decks call sense, quench and recharge one by one: every row stays on the schematic | every sign-off deck calls `core` (quench, recharge, energy directly; the channel decks through cells/frontend.spice); `tests/test_decks.py` fails when a deck under benches/ (block decks aside) or a channel top calls a block of the core, and finds the planted case tests/cases/deck_calls_blocks.sp | met: in the README's run every deck simulates the core's extraction (its notes name only the row driver and the bench's kit cells as simulated with no layout extracted), and the quench figures moved from the schematic's (1.017 ns at ss_cold) to the extraction's (1.133 ns) |
| S2 | the model's table leaves out the clock-edge-to-re-armed delay | model/params.csv holds each corner's edge-to-re-armed delay (rearm_ns: 0.83 to 1.66 ns), measured on the same netlist; the model's dead time ends there | met: modelagree at every corner within 0.047 ns |
| S3 | `sync_on_free_clock` is a true listed miss, so "only out-of-reach and tool: rows pending" could never close | `state_on_free_clock` gives `idle_current` its catch; on the flow's netlist `sync_on_free_clock` is caught too (79.1 uA) | met: both caught; no listed miss remains |
| S4 | the stock flow's clock tree could eat the energy margin | the tree builder leaves the RTL's own clock cells as drawn (flow/orfs/pre_cts.tcl), CTS_BUF_LIST clkbuf_2 for any other clock net, no dummy loads | met on the post-CTS netlist: energy_per_count 11.58 pJ, idle_current 3.28 uA at tt |
| S5 | CI's core-minutes counted deck runs only | every CI phase is timed by `meas/ci_phase.py` and tabled by `meas/core_minutes.py` | 93.6 core-minutes and 15.5 min on 8 cores for the whole CI (README's measured table) |

C1 changes `architecture.md`'s quench port list (`sense rch ng pg anode VDD VSS`
becomes `sense mr ng pg anode VDD VSS`) and Operation step 5 ("`rch` holds MQ
off for its whole length" becomes "`mr` holds MQ off, and MQ turns on again
only once `ng` is low").
