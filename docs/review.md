# Review table

Each finding of the plan's design review (R1 to R11, `design-review.md` in the
project's shared documents), of the second review of the plan (C1) and of the
review of the plan for the drawn core, the model and the flow (S1 to S5), with
what covers it here and its status. "Met" means the named row or test passed
in the run named in the README's results table; nothing here was judged by
reading alone.

| id | finding, in short | covered by | status |
|---|---|---|---|
| R1 | free-clocked sync flops overdraw idle current | rtl/holdoff.sv: only `u_cg_main` (dlclkp_1) sees `clk`; row `idle_current` (bench idle); test `tests/test_holdoff.py` (only one cell on `clk`); planted faults `state_on_free_clock` (state flops and step counter on the free clock: 71.4 uA at tt, caught by `idle_current`) and `sync_on_free_clock` (caught by the own test, fault `sync_on_free_clock_structure`, not by `idle_current`, which it raises only to 12.8 uA: a listed miss in signoff/pending) | met at tt (3.4 uA) |
| R2 | a lost cycle after E0 breaks every dead-time row at ss | no cycle lost after E0 (look-ahead `hit` flop); benches deadfine (8 phases 250 ps apart a code), deadcoarse (4 and 2 phases), rows `dead_time_*` at five corners | met at all five corners (README's run); the logic's STA at the kit's ss Liberty is open (`holdoff_sta` in signoff/pending) |
| R3 | a photon under the recharge pulse drives charge through MR | MR on for the first clock of `rch` only (`mr`); train bench counts `photons_under_mr` (row, >= 3) and prints `max_charge_pc` (at most 1.14 pC) | met at all five corners |
| R4 | `dead` following `sense` merges two avalanches into one row pulse | `dead = busy | (sense & armed_q) | reset_active`; train bench counts row pulses of >= 1 ns parted by gaps of >= 1 ns, prints `shortest_gap_ns`; planted fault `dead_follows_sense` (caught by `count_every_avalanche`) | met at all five corners; shortest gap 1.97 ns |
| R5 | reset holding MR on latches the SPAD through MR | reset keeps `rch`, `mr` low, the quench loop live; bench reset (four cases), row `rearm_after_reset`; planted fault `reset_holds_mr` (caught by the directed logic bench's reset checks, `make logic-tb`, in seconds; it was caught by `rearm_after_reset` in the first cut) | met at all five corners |
| R6 | "armed before the next photon" fails on deliberate dead-time photons | unarmed = not re-armed within hold-off + 8 ns of the event's start unless a new avalanche began first (meas/train.py); rows `rearm_every_event`, `photons_under_mr`, `photons_after_rearm` | met at all five corners |
| R7 | asynchronous code changes tear codes, hang the FSM | codes sampled at E0 on a one-cycle clock gate; LFSR lock-up state ends a phase; tb/holdoff_tb.sv (codes 0, 1, 31, both ranges, random changes, 1690 checks); deadfine prints `d0w1_ns` at every corner | directed bench passes (pytest); the stage-3 logic bench is not built yet |
| R8 | model against transistors near the capture boundary | model/params.csv with capture offsets | open: the model is stage 3 (signoff/pending) |
| R9 | rate row biased by photons between live-again and re-armed | modelrate with 1e6 photons | open: the model is stage 3 (signoff/pending) |
| R10 | energy stack over the first budget | energy bench with a split by cell (`core_pj`, `rowdrv_pj`, `logic_pj`) | met at tt (figures in the README); the logic is over its 0.6 pJ a cycle budget (about 0.7 pJ a cycle over some 13 cycles: `logic_energy` in signoff/pending) |
| R11 | CI time | measured core-minutes per bench and per CI phase (README) | see README and S5 |
| C1 | second review, case 1: an avalanche that starts in a long `rch` after MR has turned off is lost, because MQ is held off for all of `rch` and the keeper lets `sense` fall before `rch` ends | fixed: MQ is held off only while `mr` is high or MR's gate `ng` is not yet low (cells/quench.spice, port `mr` in place of `rch`); a later avalanche is quenched by MQ and held until `rch` ends, then taken as a new event. The train runs fine d9w1, coarse d1w1 and coarse d1w31 (496 ns `rch`) segments | met at all five corners (count_every_avalanche) |
| S1 | `core` listed with its layout while the decks call sense, quench and recharge one by one: every row stays on the schematic | every sign-off deck calls `core` (quench, recharge, energy directly; the channel decks through cells/frontend.spice); `tests/test_decks.py` fails when a deck under benches/ (block decks aside) or a channel top calls a block of the core, and finds the planted case tests/cases/deck_calls_blocks.sp | met: in the README's run every deck simulates the core's extraction (its notes name only the row driver and the bench's kit cells as simulated with no layout extracted), and the quench figures moved from the schematic's (1.017 ns at ss_cold) to the extraction's (1.133 ns) |
| S2 | the model's table leaves out the clock-edge-to-re-armed delay | the model is stage 3 | open (signoff/pending: `model`) |
| S3 | `sync_on_free_clock` is a true listed miss, so "only out-of-reach and tool: rows pending" could never close | it stays as a listed miss; the fault `state_on_free_clock` gives `idle_current` its catch | met: `state_on_free_clock` is caught by `idle_current` (71.4 uA at tt, simulated); the miss is listed |
| S4 | the stock flow's clock tree could eat the energy margin | the flow is stage 3 | open (signoff/pending: `flow`) |
| S5 | CI's core-minutes counted deck runs only | every CI phase is timed by `meas/ci_phase.py` (kernel-measured core time of all its processes) and tabled by `meas/core_minutes.py`; fine d31 at 4 phases, deadcoarse leaves reset in the fine range, the reset deck's four cases closer together, energy over 4 identical events, `reset_holds_mr` aimed at the directed logic bench | see the README's measured table |

C1 changes `architecture.md`'s quench port list (`sense rch ng pg anode VDD VSS`
becomes `sense mr ng pg anode VDD VSS`) and Operation step 5 ("`rch` holds MQ
off for its whole length" becomes "`mr` holds MQ off, and MQ turns on again
only once `ng` is low").
