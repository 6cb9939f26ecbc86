# klaxon-quench

One photon-counting channel for one SPAD on SKY130 (1.8 V devices only), for
the pixel array of an NV-centre magnetometer: an anode sense Schmitt trigger,
a PMOS quench with its predriver, an NMOS recharge switch with its driver and
a keeper, a row-line output driver, and a clock-gated counter-and-comparator
hold-off in SystemVerilog on sky130_fd_sc_hd. It quenches an avalanche within
3 ns, holds the SPAD off for a programmed dead time (fine: 2 ns steps of the
500 MHz clock; coarse: 16 ns steps), recharges it, and marks each event on the
row line. The bench SPAD is a Verilog-A model after the Mita I-V form.

All three stages of the channel's architecture are built, and the fourth, the
specification's sign-off, is done: the whole channel on transistors at five
corners and over mismatch; the sense, quench and recharge core drawn
(`layout/core.py`, klayout.db), clean in DRC and LVS, and every channel row
simulated on its extraction; the hold-off logic through the stock OpenROAD
flow at 500 MHz, closed at the flow's slow corner in attempt 6 (below),
whose netlist after clock-tree synthesis every transistor deck simulates;
the logic's own self-checking bench; a real-number system model (`model/`)
with its transistor-made corner table; and a datasheet (`docs/datasheet.md`).
The re-arm has no race: the recharge pulse's first clock `mr` resets the
sense trigger. The first mode beyond the specification is built (stage 5):
a force-off input `off` that holds the SPAD below breakdown for as long as
it is high (a masked hot pixel, the counting windows of a pulsed NV
readout, a hold-off of any length), with its logic, a core port `hold`
(drawn), its benches (`offgate`, `offtrain`, `heldoff`), the model's `o`
lines and a gated count-rate curve (section "Force-off" of the datasheet).
Stage 6 is built in part: a static input `hr` selects a second sense
threshold for SPADs of high series resistance (V_TH+ 0.36-0.45 V against
0.73-0.81 V, met at every corner and over mismatch), and the quench and
recharge switches are sized for junctions to 1 pF, the core redrawn
(section "SPADs of high resistance and large junctions"). The `hr` mode's
first cut is too slow near its trip to serve the Delft thesis's 5.65 kohm
SPAD, and 1 pF misses the quench limit at tt and the slow corners in both
modes: those rows stand in `signoff/pending` with their figures. The row
driver's layout is not built yet.

`signoff` is a tool this project needs (section Sign-off): only a last line
of SIGNOFF PASS is signed off.

## Block diagram

```
 vcath = vbd(T) + vex (bench)
        |
      [SPAD]  models/spad.va: Mita I-V, latch on an internal node, photon pin ph
        | anode (200 fF SPAD + 37 fF of core, extracted)
 +------+---------------------------------------------------------------+
 | [core] cells/core.spice, drawn by layout/core.py (414 um^2)           |
 |      +------------------+----------------------+-------------------+  |
 |      |                  |                      |                   |  |
 | [sense] Schmitt    [quench] MQ: PMOS      [recharge] MR: NMOS    keeper MK
 | cells/sense.spice  VDD->anode, predriver  anode->VSS, driver,    (in recharge,
 | reset by mr; hr:   on with sense or hold; on only once pg high   weak; off
 | 2nd threshold      off while mr or ng;    12 um                  while hold)
 |                    16 um
 |      |  ^ mr            ^ pg  ^ mr            ^ ng  ^ mr            |  |
 +------|------------------|-----|---------------|-----|---------------+
        | sense                  |                     |
        +--> [holdoff] rtl/holdoff.sv (sky130_fd_sc_hd, OpenROAD flow) -- mr, rch
                 ^ clk 500 MHz (only the dlclkp_4 main gate), rst_n, dly[4:0], wid[4:0], coarse, off
                 (hr, static, goes to the core's sense block alone)
                 +-- hold --> [core]: MQ held on (SPAD off), keeper off
                 +-- dead --> [rowdrv] cells/rowdrv.spice --> row (crow = 300 fF)
```

`cells/core.spice` holds the three core blocks (ports anode sense mr ng hold
hr VDD VSS); `cells/frontend.spice` wires the core and the row driver;
`cells/channel.spice` adds the logic as the OpenROAD flow's netlist after
clock-tree synthesis (kit cells on transistors: `make flow-netlist`), and
`cells/channel_cosim.spice` adds it as RTL through ngspice's d_cosim (the
train bench). `model/channel.sv` is the system model: the same RTL inside,
the SPAD and the analog times from `model/params.csv`.
Every sign-off deck calls `core`, never its blocks one by one, so the
sign-off puts the core's extraction in every deck (`tests/test_decks.py`
fails otherwise).

## Results

Run: `bash .ci/run` on a clean clone of commit 300e856 (issue 24: a release
of reset makes no count of its own) with the shared documents beside it and
an empty HOME (2026-12-25, 8 cores, 58.3 min wall, **410.9 core-minutes,
twice CI's 200**, section "CI time, measured"; **exit 0**).

- `signoff run signoff/core.toml`: **SIGNOFF PASS** (drc in KLayout's deck
  and Magic's full rules, lvs, pex, and core_quench_time at all five corners
  on the extraction; area recorded).
- `signoff run signoff/channel.toml`: **SIGNOFF OPEN**: every row of the
  specification met at every corner it names, on the core's extraction and
  the flow's netlist after clock-tree synthesis, flow_setup_slack included
  (+0.056 ns at the flow's slow corner); the own rows of stage 5 and of
  issue 24 met at every corner they name; all six planted faults caught.
  What is open is only what `signoff/pending` lists: the own rows of stage
  6 that its first `hr` cut and 1 pF junctions miss (section "SPADs of high
  resistance and large junctions"). Device bypass is off in every run.

Every figure below is that run's, the worst over the corners (and mismatch
samples, event phases) the row names, with the core extracted (capacitance
only) in every deck. The row driver and the bench's kit cells are on their
schematics (signoff's table says "met on the schematic" for decks that hold
them). The full table, with least, typical and greatest, is in
`docs/datasheet.md` (generated from that run's `spec/values.csv`).

| row (specification) | limit | figure | where | bench |
|---|---|---|---|---|
| count_every_avalanche | = 1 | 1 (90 of 90 avalanches counted) | all 5 corners | train (logic as RTL, d_cosim) |
| photon_train_avalanches | >= 40 | 90 | all 5 corners | train |
| rearm_every_event | 0 | 0 | all 5 corners | train |
| photons_under_mr | >= 3 | 16 (16 to 18) | ss_cold | train |
| photons_after_rearm | >= 3 | 5 (5 to 6) | tt | train |
| rearm_after_reset | 1 | 1 | all 5 corners | reset |
| quench_time | <= 3 ns | 1.208 ns | ss_cold | quench |
| quench_time_mismatch | <= 3 ns | 1.259 ns | ss_cold, sample 10 of 30 | quench |
| recharge_time | <= 2 ns | 0.565 ns | ss_cold | recharge |
| recharge_time_mismatch | <= 2 ns | 0.572 ns | ss_cold, sample 26 of 30 | recharge |
| dead_time_fine_d4 | 10 to 18 ns | 13.56 to 16.29 ns | 40 events: 8 phases x 5 corners | deadfine |
| dead_time_fine_d31 | 64 to 72 ns | 67.80 to 70.04 ns | 20 events | deadfine |
| dead_time_coarse_d4 | 80 to 88 ns | 83.81 to 86.08 ns | 20 events | deadcoarse |
| dead_time_coarse_d31 | 512 to 520 ns | 515.8 to 517.6 ns | 10 events | deadcoarse |
| idle_current | <= 20 uA | 3.27 uA | tt | idle |
| energy_per_count | <= 15 pJ | 13.57 pJ (core 1.25, row driver 1.12, logic 11.20) | tt | energy |
| stopped_clock_current (stretch) | <= 5 uA | 0.754 uA | ff_hot | stopped |
| min_fine_dead_time (stretch) | <= 8 ns | 7.874 ns | tt, worst of 8 phases | deadmin |
| model_dead_time_agreement | <= 1 ns | 0.046 ns (0.003 to 0.046) | ss_cold; 7 events at each corner, one after an off-recharge | modelagree (transistors and model) |
| model_count_rate | <= 1 % | 0.49 % | tt, 1,000,000 photons, seed fixed before the first run | modelrate |
| model_count_rate_photons | >= 100,000 | 1,000,000 | tt | modelrate |
| logic_bench_failures | 0 | 0 | RTL, zero delay | logicbench (tb/holdoff_tb.sv) |
| logic_bench_checks | >= 100 | 10626 | | logicbench |
| logic_reset_failures | 0 | 0 | | logicbench |
| flow_clock_period | <= 2 ns | 2.0 ns | | flow (ORFS, sky130hd) |
| flow_setup_slack | >= 0 ns | +0.056 ns | ss_n40C_1v60 Liberty | flow |
| flow_hold_slack | >= 0 ns | +0.133 ns | ff_n40C_1v95 Liberty | flow |
| flow_drc_violations | 0 | 0 | routed block | flow |
| core_quench_time (signoff/core.toml) | <= 3 ns | 1.208 ns | ss_cold (0.89 to 1.21 over 5 corners) | corequench (benches/quench.sp on `core` alone) |

Power-up and reset (issue 24; own rows of `signoff/channel.toml`, same run;
`meas/powerup.py` defines each figure): the channel from VDD at 0 V with no
initial condition, the cathode ramped after VDD and `rst_n` released after
both (bench `powerup`), and the reset bench's four releases, make no count
of their own:

| own row | bar | figure | where | bench |
|---|---|---|---|---|
| powerup_false_counts (row pulses after the release that no avalanche started) | 0 | 0 (1 at all five corners before the fix) | all 5 corners | powerup (flow's netlist, extracted core) |
| powerup_rearm (release to armed) | <= 22 ns | 12.07 ns (11.29 to 12.07; 17.4 to 18.1 before) | ss_cold | powerup |
| powerup_counted (the first photon after it) | 1 | 1 | all 5 corners | powerup |
| reset_false_counts (over the reset bench's four releases) | 0 | 0 (4 at tt before) | all 5 corners | reset |

The re-arm without a race (own rows of `signoff/channel.toml`, not in the
locked limits; bench `recharge`, the extracted core alone, `mr` from a
source; same run):

| own row | bar | figure | where |
|---|---|---|---|
| rearm_margin (`mr` falling less `sense` falling, 2 ns `mr`) | >= 1.0 ns | 1.618 ns (1.618 to 1.810) | ss_cold |
| rearm_margin_mismatch | >= 1.0 ns | 1.584 ns | ss_cold, sample 7 of 30 |
| rearm_cut_mr (`mr` cut to 1.0 ns: the anode's highest level after) | <= 0.12 V | 0.069 V | sf_cold |
| photon_under_mr (a photon while MR is on: `mr` falling to the anode at vex) | <= 1.8 ns | 1.312 ns (rbrk 2 kohm; 0.966 ns at 1 kohm) | ss_hot |

The force-off input `off` (own rows of `signoff/channel.toml`; same run;
`meas/offgate.py` defines each figure; the datasheet's section "Force-off
input `off`" has them per corner):

| own row | bar | figure | where | bench |
|---|---|---|---|---|
| off_to_quenched (`off` rising to the anode at VDD - 0.1 V) | <= 9 ns (3 clocks + 3 ns) | 5.82 ns (4.93 to 5.82) | ss_cold | offgate (flow's netlist, extracted core) |
| on_to_armed (`off` falling to re-armed) | <= 8.5 ns (3 clocks + 2.5 ns) | 7.70 ns (6.64 to 7.70) | ss_cold | offgate |
| off_phases | >= 8 | 8 | all 5 corners | offgate |
| off_counted_missed, off_counted_outside, off_lockups, off_held_recharges, off_cut_rows, off_long_rows, off_unheld_windows | 0 | 0 | all 5 corners | offgate |
| off_event_row (an `off` rise inside an event ran) | >= 1 | 1 | all 5 corners | offgate |
| offtrain_counted_missed, _counted_outside, _lockups, _held_recharges, _cut_rows, _long_rows, _unheld_windows | 0 | 0 | all 5 corners, 61 windows, 245 photons | offtrain (logic as RTL, d_cosim) |
| offtrain_longest_window, offtrain_shortest_window | >= 299.9 ns, <= 10.1 ns | 300 ns, 10 ns | all 5 corners | offtrain |
| held_off_current (held off less armed idle, clock running) | <= 0.5 uA | 0.097 uA (3.38 against 3.28 uA) | tt; 0.033 uA at ff_hot | heldoff |

On 848593f's core the same deck gave a margin of 0.343 ns at ss_cold and left
the anode at 0.73 V after a 1.0 ns `mr` (docs/failures.md, "Re-arm reset and
core redraw"): both rows catch the old race.

Planted faults (each a patch applied to a copy by the same run; all six
caught): `state_on_free_clock` (the step gate on the free clock) and
`sync_on_free_clock` (the two synchroniser flops on the free clock) by
idle_current, 112.1 uA and 86.2 uA at tt;
`sync_on_free_clock_structure` by the own test of the clock structure;
`dead_follows_sense`, `reset_holds_mr` and the force-off's
`sense_while_held` (`sense` let into the synchroniser while held off) by
the logic bench (741 failures; 2406 reset failures; 209 failures).

**500 MHz at the flow's slow corner (attempt 6).** The row was open after
five recorded attempts (-0.127 ns on attempt 4's committed logic; the floor,
from the routed cells: a flop's clock-to-Q is 0.72 to 1.02 ns and its setup
0.11 to 0.32 ns at the kit's ss_n40C_1v60 Liberty, so a cycle holds a light
flop and three cells, or a loaded flop and one or two). Attempt 6 (commit
154dead; docs/failures.md, "Logic, attempt 6", with OpenSTA's paths) keeps
the binary down counter and gives each next state at most two cells after a
loaded flop: the counter's choice of load (delay or width code) has its own
select, `uwn`, a flop on the main gate's output whose value is set an edge
before it is used, so it launches 0.45 ns before the step clock's flops;
load or count is one nand2 of two flops; the counter takes the code less 2,
so its terminal count is one nor3 from a registered borrow flag `z3n`; the
hold-off state is a flop and a copy, each read by about six pins; rch's and
mr's next states are instantiated kit cells. Two flops were added on
every-cycle clocks (uwn, z3n), of the three the issue allowed, for 0.13 pJ
an event at tt. The flow's slack was **+0.078 ns** on attempt 6's logic;
on the logic of issue 24 (the force-off and the reset's recharge) it is
**+0.056 ns** (hold +0.133 ns, routed DRC 0, TNS 0), and the project's own
timing of its Yosys netlist without wires (`make logic-sta`) +0.012 ns at
ss_n40C_1v60.

The logic after the flow: 151 kit cells (121 on attempt 6, 248 in the
second stage). Also printed by the benches (same run): deadfine's d0w1 5.59
to 8.53 ns; the reset bench re-arms 10.5 to 12.5 ns after a release
(allowed: the hold-off + 8 ns + the reset synchroniser's 2 clocks). The
model's corner table (model/params.csv) is from the steps of `make
model-params` on the logic of issue 24 (its header names commit eadd923,
whose logic and core 300e856 holds unchanged), with the characterisation's
photon 60 ns after a conditioning event (docs/failures.md, "Model table on
attempt 6's logic", "Model table on the force-off logic" and "A count of
the reset's own").

The drawn core on stage 6 (`signoff/core.toml` in the CI run of 300e856):
**413.76 um^2** (37.07 x 11.16 um; 301.24 um^2 in stage 5, before the `hr`
devices and the switches for 1 pF), SIGNOFF PASS (DRC, LVS, extraction,
core_quench_time). The anode's capacitance as the avalanche sees it,
devices and extracted wiring together (bench `coreload`), is **36.69 fF at
tt**, 34.6 to 38.5 fF over the five corners (`signoff sim signoff/core.toml
coreload`, run by the helper that redrew the core on the same geometry;
26.04 fF in stage 5), against the front-end budget of 50 fF in the channel's
architecture (section "Blocks, ports, budgets").
`coreload` has no row, so `signoff run` does not run it.

![The drawn core](docs/core_layout.png)

`docs/core_layout.png` is generated by `layout/plot.py` (`make layout-png`,
on commit 199ff8d, with the force-off's devices: the OAI's strips, an inverter in a
seventh column at the right, the keeper's switch at MK6's end) from the GDS that `layout/core.py` writes: one row of PMOS in the n-well over
one row of NMOS, every gate vertical (the Schmitt trigger's stacks in one
orientation); MQ (top left) and MR (below it) are two fingers each sharing
the anode as their middle drain; the sense input's devices have tap columns
on both sides; pg runs along the top, ng along the bottom, `mr` in the right
half, none beside the anode; the keeper's six L = 10 um devices lie below
under one poly sheet at VDD; one VSS; every port labelled on met1.

The block decks (`benches/blocks/`, run with `signoff sim` on the blocks'
schematics) meet every block budget of the channel's architecture (section
"Blocks, ports, budgets"). In this stage only blocksense (five corners; 30
mismatch samples at ss_cold, ss_hot and ff_hot) and blockloop (five corners)
were rerun, after `mr` began to reset the trigger; the others were last run
over 30 samples at the five corners in the second stage. The thinnest are the sense trigger's delay, 0.289 ns at the
worst of 30 samples at ss_cold against 0.3 ns (the footer that the reset
needs costs 27 ps), and its V_TH-, 0.262 V at ss_cold against 0.25 V. No row
names the block decks, so CI does not run them.

![One event of the photon train at tt](docs/train_event.png)

The datasheet's curves (`docs/datasheet.md`): one quench and recharge cycle
and the SPAD sweep (`docs/quench_recharge.png`, `docs/spadsweep.png`, by
`docs/plot_spadsweep.py`, `make spadsweep`), the dead time less hold-off at
every event (`docs/deadtime.png`, by `docs/plot_deadtime.py` from the CI run's
values), counted against incident rate (`docs/countrate.png`, by
`model/countrate.py`, `make countrate`). Each was remade in this stage on the
design it shows; `docs/datasheet.md` names each one's run and commit.

`docs/train_event.png` is generated by `meas/plot_event.py` from the train
bench at tt (`make sim`, which writes the same plot to build/sim/event.png),
run on commit bf61856: the redrawn core extracted, the logic as RTL through
d_cosim. `make sim` run again on logic attempt 6 (commit 8c951ef) wrote the
same file byte for byte, so the committed plot stands for it.

## SPADs of high resistance and large junctions (stage 6)

The channel's architecture, section "SPADs of the Delft thesis's kind, and
the row driver drawn (stage 6)"; the design review's T3 and V3. Built:

- **The pin `hr`** (static, 0 or VDD; set it with the channel idle): low is
  the specification's threshold (V_TH+ 0.73-0.78 V at the five corners);
  high selects a second threshold, V_TH+ 0.36-0.44 V (at most 0.45 V over 30
  mismatch samples at sf_cold) with V_TH- at or above 0.29 V, for a SPAD
  whose avalanche stops by itself before the anode reaches 0.73 V
  (cells/sense.spice: two headers gated by `hr` cut the trigger's hr-low
  pull-ups, and an nA bias of three diodes in weak inversion feeds two weak
  pull-ups that follow the input NMOS's current over the corners; nothing
  on the anode; re-arm rests on the `mr` reset in both modes). The logic
  does not read it. Every deck holds it low; the rows below set it high.
- **Switches for junctions to 1 pF**: MQ 16 um (L 0.2, eight fingers), MR
  12 um (six fingers), their drivers scaled (cells/quench.spice,
  cells/recharge.spice); the core redrawn (layout/core.py: 413.8 um^2,
  anode 36.7 fF at tt extracted, 34.6 to 38.5 fF over the corners).
- **The row driver skewed for its falling edge** (input p 3 um, output n
  8 um): on the new core the shortest fine dead time read 8.045 ns at tt,
  over the specification's 8 (docs/failures.md, "Channel rows on the stage 6
  core").

What this first cut of the `hr` mode does not do: it is slow near its trip
(at an anode of 0.63 V its input NMOS draws ~0.4 uA at ss_cold against
~9 fF on its node x), so it does not serve the Delft thesis's 5.65 kohm SPAD,
and at 1 pF it quenches no faster than `hr` low. Two attempts are written
down (docs/failures.md, "Second sense threshold `hr` (stage 6)"); the rows
stand in `signoff/pending` with their figures.

Own rows of `signoff/channel.toml` (same CI run as the section Results;
`python3 -m meas.spadrange` prints the SPAD range from its values):

| own row | bar | figure (CI run of 300e856) | where |
|---|---|---|---|
| spad_rbrk_hr (hr high, cj 150 fF: served at every rbrk 0.5 to 5.65 kohm) | 1 at each point | served up to 4 kohm at tt, ss_cold, ss_hot, 5 kohm at ff_hot, sf_cold: **missed** (pending) | five corners x 7 points |
| spad_cj_hr (hr high, rbrk 2 kohm: cj 50 fF to 1 pF) | 1 at each point | up to 750 fF at tt, ss_cold, ss_hot; 1 pF at ff_hot, sf_cold: **missed** (pending) | five corners x 6 points |
| spad_cj (hr low: cj 50 fF to 1 pF) | 1 at each point | the same bounds (quench at 1 pF 3.08/3.61/3.30 ns at tt/ss_cold/ss_hot): **missed**, the design review's V3 (pending) | five corners x 6 points |
| train_hr_counted, train_hr_unarmed (hr high, 5.65 kohm) | 1, 0 | 0.27 to 0.87 counted, 14 to 102 unarmed: **missed** (pending) | five corners |
| train_hr_avalanches | >= 40 | 97 to 141 | five corners |
| min_fine_dead_time_hr (hr high) | <= 10 ns | 8.60 ns (7.34 to 8.60) | ss_hot |
| min_fine_dead_time_hr_tt | <= 8 ns | 7.874 ns | tt |
| rearm_margin_hr, rearm_cut_mr_hr (hr high) | >= 1.0 ns, <= 0.12 V | 1.619 ns, 0.069 V | ss_cold, sf_cold |
| photon_under_mr_hr (hr high; 1, 2, 5.65 kohm) | <= 1.8 ns | met at 1 and 2 kohm; **not measured at 5.65 kohm** (no quench in the run; pending) | ss_hot |

## Changes against the channel's architecture

- **Quench interlock (second review, case 1):** MQ is held off while `mr` is
  high or `ng` is not yet low, no longer for the whole of `rch`; the quench
  block's port `rch` is `mr` (`cells/quench.spice`). An avalanche late in a
  long recharge pulse is quenched and held, and counted when `rch` ends.
- **Logic:** the step counter counts the code down (no code map, no code
  register); `dly` = 0 starts `rch` at E0 itself. The main clock gate is a
  kit `dlclkp_4` (issue 11; an `sdlclkp_4` before, whose enable setup was
  0.2 ns longer at the slow corner): its GATE is one nand3 of `s2n` (the
  synchroniser's second stage stored inverted), `armed_q` and the
  asynchronous `~sense & rst_n` (one nor2b). s1, s2n, busy, busy_c, the
  counter and its flags have no asynchronous reset (a synchronous clear, as
  reset holds the gate open); rch, mr, pen and armed_q keep theirs. Beside
  the main gate: a gate for the step clock (`u_cg_step`, a dlclkp_4), one
  for the coarse prescaler, one for the reset synchroniser (it runs only
  while a release passes), and a kit clock delay buffer (`clkdlybuf4s15_1`)
  for the flops that see every gated edge. Still only the main gate sees the
  free clock. Attempt 6 (issue 16): the counter is loaded with the code less
  2 and its borrow into bits 3 and 4 is a registered flag (`z3n`); which code
  it loads is chosen by `uwn`, a flop on the main gate's output (so 16 flops
  see every gated edge in a fine hold-off, 14 before); the synchroniser is
  held clear for the whole of `busy` rather than of `rch` (both end at the
  same edge, so events are timed as before); `armed_q` follows busy, its
  copy busy_c and pen (no longer rch); the choice of E0's load for `dly` = 0
  is registered one gated edge before E0, so a `dly` change between 0 and
  another value in the clock before E0 tears, within the bound, as any
  change at E0 may.
- **Force-off `off` (issue 12; the architecture's section "Force-off input
  `off` (stage 5)"):**
  - *The off-recharge is a bare `mr` of one gated clock*, not the dly = 0
    path of `busy`, `rch` and `mr`. The two failures that design review T1
    found in a bare `mr` cannot happen here. The gate cannot stop with MR on:
    the held-off mask `hm` holds it open on `~off` until the gated edge after
    `mr` has fallen. A still-high `sense` is not taken as an event: the mask
    `hmc` keeps it out of the synchroniser and the row until then. The row
    stays low with no mask on `busy`.
  - *The gate's asynchronous term is chosen by the mask*: `sense | off` when
    not held, `~off` when held. So `off` reaches the gate only as a change.
    The architecture's "`off` unlike its synchronised copy" is here `off`
    against the mask. An avalanche and `off` rising together still open the
    gate: a first cut with `sense ^ off` stopped there (docs/failures.md,
    "Logic, force-off").
  - *`rst_n` is no longer in the gate's term*: reset opens the gate through
    `armed_q`, which `rst_n` clears at once through `rsync2`.
  - *Counting at an `off` rise*: an avalanche sensed before the second gated
    edge after `off` rises is counted as an event under way. An `off` pulse
    that ends before that edge is ignored.
  - *Flops and clock cells on every-cycle clocks*: `hm` and `hmn` on `gclk_g`,
    and the clock pin of the force-off's own gate `u_cg_off`. With attempt 6's
    `uwn` and `z3n` that makes five of the design review T4's six. The six
    force-off flops on `oclk` (`o1h` since issue 24) see no clock in a
    hold-off.
  - *The flow's placement density is 0.65* (0.55 before): on this logic
    0.55 gave +0.004 ns of setup slack at the slow corner, 0.65 gives
    +0.063 ns. Attempt 6 had +0.078 ns, so the margin is less than before.
- **Reset (issue 24; the architecture's section "Operation", step 7):** a
  release no longer takes a high `sense` as an event. The quench loop comes
  up set at power-up, and its `sense` at the release ran a hold-off and a
  row pulse with no avalanche. Inside the logic reset now acts as `off`: the
  force-off's first flop `o1` is held set in reset, so the mask keeps
  `sense` out of the synchroniser and the row, and a release runs the
  off-recharge (`mr` for one clock at the release's fifth gated edge), which
  resets the trigger and recharges the anode. The port `hold` follows `off`
  alone (a flop `o1h` on `oclk`), so in reset the quench loop still holds an
  avalanche and the keeper stays on; `mr` stays low in reset (design review
  R5). An avalanche held through reset is lost, not counted.
- **Sense trigger reset by `mr` (issue 11, design review D2):** the sense
  block has the port `mr`; while `mr` is high its node x is pulled high and
  the input NMOS's footer is off, so `sense` is low before `mr` ends whatever
  the anode does, and the trigger starts from its low state. The devices sit
  on x, none on the anode. Holding MR or MQ until `sense` falls was ruled out
  (design review T2). The recharge bench's own rows (`rearm_margin`,
  `rearm_cut_mr`, `photon_under_mr`) are in signoff/channel.toml, not in the
  locked limits.
- **Solver:** device bypass is off (`klu bypass=0`): it moved deadfine's
  crossings by up to 205 ps (design review D3; docs/failures.md). The
  dead-time decks run about 1.4 to 1.6 times longer for it.
- **Flow:** ORFS starts from the project's own synthesis (Yosys with ABC
  mapping for delay at the slow Liberty, passed as SYNTH_NETLIST_FILES), not
  its own, which maps at tt; its tree builder leaves the RTL's own clock
  cells as drawn and adds no dummy loads (energy, design review S4); no port
  buffers (they put delay cells on `sense` and the outputs).
- **Decks:** the bench SPAD's junction capacitance is drawn in the deck, so
  the current through `vspad` is the SPAD's own (onset = it rising through
  ilatch); the dead-time decks are one deck a bench (`deadfine` holds d4w1,
  d31w1 and d0w1; `deadcoarse` d4w1 and d31w1), since a row's figure names
  its bench.
- **Planted faults:** `reset_holds_mr` and `dead_follows_sense` are aimed at
  the logic bench (seconds) rather than rearm_after_reset and
  count_every_avalanche (transistor decks at five corners).
- **Model:** the corner table holds a row `tt_cosim` besides the five corners:
  the train bench runs the logic as RTL through d_cosim, and the model's
  replay of the train's photons (a pytest) is compared with that view.

## Set-up and use

On a machine of this project's kind (ngspice 45, openvaf, Icarus Verilog,
Yosys with read_slang, OpenROAD with ORFS in `$FLOW_HOME`, KLayout's Python
module, Magic and Netgen, the sky130A kit under `$PDK_ROOT`, and `signoff` on
PATH), from a fresh clone:

    make sim     # set-up, then the channel on the photon train at tt: counts,
                 # and a plot of one event in build/sim/event.png
    make test    # set-up, then every test: pytest and both sign-off runs

`make` builds what the benches need: the SPAD's OSDI (`build/models`), the
logic's Yosys netlist and d_cosim object (`build/holdoff`), its netlist after
clock-tree synthesis in the OpenROAD flow (`build/holdoff_cts`, about a
minute), the photon train (`build/train`) and the drawn core's GDS
(`build/layout/core.gds`, by `layout/core.py` under `$PYTHON_EXE`, a Python
with the klayout module). A missing tool stops `make` with its name; only
the sky130A kit is accepted (`make PDK=nokit` is refused). Also:

    make countrate     # the model's counted against incident rate, 0.1 to 50 Mc/s,
                       # both ranges: build/countrate/countrate.csv, docs/countrate.png;
                       # and counts per 300 ns window with off (gated case):
                       # build/countrate/countrate_gated.csv, the plot's second panel
    make model-params  # the model's corner table from transistor runs (model/params.csv)
    make flow-report   # the whole flow and its figures (period, slack, DRC)
    make logic-tb      # the logic's self-checking bench (tb/holdoff_tb.sv)
    make spadsweep     # the datasheet's SPAD sweep (docs/spadsweep.png)

## Sign-off

`signoff` is a tool the project needs: it judges what the project builds
(`signoff run signoff/core.toml`, the drawn core's DRC, LVS, extraction and
its one row; `signoff run signoff/channel.toml`, every row of the channel on
the core's extraction), and only a last line of **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.
The specification's rows are locked in `signoff/channel.limits.toml` and
`signoff/core.limits.toml` (copies of the project's lock, unchanged).

## Tree

```
cells/     one analog block a file, the core, the channel tops, the logic's d_cosim view
layout/    core.py (draws the core with klayout.db), plot.py (its PNG)
rtl/       holdoff.sv (the hold-off logic)          tb/  its self-checking bench
model/     channel.sv (system model), params.csv (corner table) and its Python
models/    spad.va (bench SPAD)                     mk/  make fragments
benches/   ngspice decks, one figure family each; blocks/: block-level decks
meas/      Python (numpy) measurements of the decks' raw files
flow/      orfs/ (the OpenROAD flow's config, SDC, scripts), Yosys-to-SPICE converter, ABC script, OpenSTA script
signoff/   channel.toml, core.toml, the locked limits, pending
tests/     pytest; cases/ (inputs written here), faults/ (planted bugs)
docs/      datasheet.md, review.md (review table), failures.md (design failures), the PNGs and their generators
```

## CI time, measured

**The clean-clone run of 300e856** (issue 24; 8 cores; `meas/core_minutes.py`
as CI printed it; the machine ran nothing else but editing meanwhile):
**410.9 core-minutes against CI's 200, 58.3 min wall against its 60**; on
two cores it would take some 205 minutes (not measured), far over CI's 120.
Not fixed here (the closing note of issue 13 left the choice to the lead):
the transistor decks of the logic dominate (deadcoarse 112.1, deadfine
57.1), and every core deck runs longer on the stage 6 core. Issue 24 adds
the bench powerup (9.4 core-minutes over five corners, one run of 2.4
minutes at most) and 52 ns to each modelagree run; the reset deck took 4.3
core-minutes less than in the run of ca710e6 (not looked into).

| phase | wall (min) | core-minutes |
|---|---|---|
| setup | 0.0 | 0.0 |
| build | 0.6 | 0.7 |
| pytest (374 passed) | 0.8 | 0.9 |
| signoff run signoff/core.toml | 0.2 | 0.8 |
| signoff run signoff/channel.toml (SIGNOFF OPEN, exit 0) | 56.6 | 408.5 |
| **all of CI** | **58.3** | **410.9** |

| bench | runs | core-minutes | longest run (min) |
|---|---|---|---|
| deadcoarse | 5 | 112.1 | 28.5 |
| deadfine | 5 | 57.1 | 13.5 |
| deadmin (hr low at tt, hr high at five corners) | 6 | 13.3 | 2.9 |
| energy | 1 | 4.2 | 4.2 |
| heldoff | 2 | 4.6 | 2.3 |
| idle | 1 | 2.8 | 2.8 |
| offgate | 5 | 13.8 | 3.1 |
| offtrain | 5 | 10.3 | 2.1 |
| powerup (new, issue 24) | 5 | 9.4 | 2.4 |
| quench | 155 | 18.4 | 0.2 |
| recharge (with the hr cases) | 165 | 47.9 | 0.4 |
| reset | 5 | 17.8 | 4.3 |
| spadsweep | 95 | 14.8 | 0.2 |
| stopped | 1 | 2.6 | 2.6 |
| train (hr low and hr high on 5.65 kohm) | 10 | 24.5 | 2.6 |
| planted faults' reruns | 2 | 8.6 | 4.5 |
| all decks | | 362.4 | |

The command benches (modelagree, modelrate, logicbench, flow) are in the
channel run's phase time but not in the deck table.

Stage 5's measured table follows.


Measured in the same clean-clone run of 9848282 (8 cores). Each phase's core
time is the kernel's user plus system time of all its processes
(`meas/ci_phase.py`, which `.ci/run` and `make test` wrap around each
phase); `python3 meas/core_minutes.py` prints this table at the end of CI.
During the run's first ten minutes this machine also ran a pytest and the
model's five-corner agreement of the same commit (one to five cores), which
may have lengthened CI's own core times a little.

| phase | wall (min) | core-minutes |
|---|---|---|
| setup (pip) | 0.0 | 0.0 |
| build (make all: OSDI, logic, the flow to clock-tree synthesis, train, offtrain, GDS) | 0.7 | 0.7 |
| pytest (322 passed) | 0.8 | 0.8 |
| signoff run signoff/core.toml (drc, lvs, pex, corequench) | 0.1 | 0.5 |
| signoff run signoff/channel.toml (rows, planted faults) | 44.2 | 266.0 |
| **all of CI** | **45.7** | **267.9** |

**CI is over its budget of 200 core-minutes by 67.9** (34 %). On 8 cores
its 45.7 min fit the 60 min; on two cores it would take some 134 minutes
(estimated, not measured: the serial phases and 266 core-minutes over two
cores), over CI's 120. This is not fixed here (the closing note of issue 12
names the choices).

The channel's sign-off phase by bench (each run's log time less its deck's;
one core a run):

| bench | runs | core-minutes | longest run (min) | before the force-off (188.1 run) |
|---|---|---|---|---|
| deadcoarse | 5 | 95.3 | 27.0 | 69.6 |
| deadfine | 5 | 39.9 | 10.0 | 33.0 |
| deadmin | 1 | 1.9 | 1.9 | 1.5 |
| energy | 1 | 3.8 | 3.8 | 2.9 |
| heldoff (new, 275 ns, tt and ff_hot) | 2 | 4.5 | 2.4 | |
| idle | 1 | 2.8 | 2.8 | 2.1 |
| offgate (new, 186 ns, five corners) | 5 | 13.9 | 3.4 | |
| offtrain (new, 5.98 us through d_cosim) | 5 | 6.3 | 1.3 | |
| quench | 155 | 8.6 | 0.1 | 8.5 |
| recharge | 157 | 18.5 | 0.1 | 18.0 |
| reset | 5 | 17.5 | 3.9 | 12.9 |
| stopped | 1 | 2.4 | 2.4 | 1.7 |
| train | 5 | 6.8 | 1.4 | 6.5 |
| planted faults' reruns (idle x2) | 2 | 5.7 | 3.0 | 5.2 |
| all decks | | 227.8 | | 161.7 |

The other 38.2 core-minutes of the channel's phase are the command benches
(the flow from placement to its final reports, modelagree's transistor runs,
now with the gated case's 46 ns more at each corner, and model runs at five
corners, modelrate's 1,000,000 photons, the logic bench), the planted
faults' builds (two flow runs to clock-tree synthesis, and the logic
bench's three patched copies) and signoff's own work; `meas/core_minutes.py`
does not split them by bench.

Where the 79.8 core-minutes came from: the three new benches take 24.7. The
rest comes from the transistor decks that hold the logic's netlist. They run
1.25 to 1.37 times as long as before (deadcoarse 69.6 to 95.3, deadfine 33.0
to 39.9, reset 12.9 to 17.5). The force-off logic adds 28 kit cells to the
flow's netlist after clock-tree synthesis, 149 against 121. It also adds two
flops and a clock gate's pin that switch every gated cycle. With device
bypass off, ngspice evaluates every device at every step. The decks without
the logic (quench, recharge, train) did not change.

The offgate deck cannot be much shorter with its content (eight falls, each
window at least the 9 ns quench limit and each gap the 8.5 ns re-arm limit,
plus the event and the final photon: ~146 ns at least); docs/failures.md has
the first deck's 4.6 core-minutes at tt.
