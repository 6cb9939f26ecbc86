# klaxon-quench

One photon-counting channel for one SPAD on SKY130 (1.8 V devices only), for
the pixel array of an NV-centre magnetometer: an anode sense Schmitt trigger,
a PMOS quench with its predriver, an NMOS recharge switch with its driver and
a keeper, a row-line output driver, and a clock-gated counter-and-comparator
hold-off in SystemVerilog on sky130_fd_sc_hd. It quenches an avalanche within
3 ns, holds the SPAD off for a programmed dead time (fine: 2 ns steps of the
500 MHz clock; coarse: 16 ns steps), recharges it, and marks each event on the
row line. The bench SPAD is a Verilog-A model after the Mita I-V form.

This is stage 2 of `architecture.md`: the whole channel on transistors at
five corners and over mismatch, with the sense, quench and recharge core
drawn (`layout/core.py`, klayout.db), clean in DRC and LVS, and every channel
row simulated on its extraction. The system model, the logic's own bench and
its OpenROAD flow, and the datasheet are the next stage.

## Block diagram

```
 vcath = vbd(T) + vex (bench)
        |
      [SPAD]  models/spad.va: Mita I-V, latch on an internal node, photon pin ph
        | anode (200 fF SPAD + 26 fF of core, extracted)
 +------+---------------------------------------------------------------+
 | [core] cells/core.spice, drawn by layout/core.py (234 um^2)           |
 |      +------------------+----------------------+-------------------+  |
 |      |                  |                      |                   |  |
 | [sense] Schmitt    [quench] MQ: PMOS      [recharge] MR: NMOS    keeper MK
 | cells/sense.spice  VDD->anode, predriver  anode->VSS, driver,    (in recharge,
 |      |             off while mr or ng     on only once pg high   weak, always on)
 |      |                  ^ pg  ^ mr            ^ ng  ^ mr            |  |
 +------|------------------|-----|---------------|-----|---------------+
        | sense                  |                     |
        +--> [holdoff] rtl/holdoff.sv (sky130_fd_sc_hd) -- mr, rch -----+
                 ^ clk 500 MHz, rst_n, dly[4:0], wid[4:0], coarse
                 +-- dead --> [rowdrv] cells/rowdrv.spice --> row (crow = 300 fF)
```

`cells/core.spice` holds the three core blocks (ports anode sense mr ng VDD
VSS); `cells/frontend.spice` wires the core and the row driver;
`cells/channel.spice` adds the logic as a netlist of kit cells (transistors),
and `cells/channel_cosim.spice` adds it as RTL through ngspice's d_cosim.
Every sign-off deck calls `core`, never its blocks one by one, so the
sign-off puts the core's extraction in every deck (`tests/test_decks.py`
fails otherwise).

## Results

Run: `bash .ci/run` on a clean clone of commit 0db3d7b with the shared
documents beside it and an empty HOME (2026-12-23, 8 cores, 29.2 min wall for
the whole CI, exit 0):

- `signoff run signoff/core.toml`: **SIGNOFF PASS** (drc in KLayout's deck
  and Magic's full rules, lvs, pex, and core_quench_time at all five corners
  on the extraction; area recorded).
- `signoff run signoff/channel.toml`: **SIGNOFF OPEN**: every use-case-1 row
  met at every corner it names, on the core's extraction; open are the rows
  not built yet and one planted fault that is a listed miss (both in
  `signoff/pending`).

"Extraction" is that run's figure, the worst over the corners (and mismatch
samples) the row names, with the core extracted (capacitance only) in every
deck; the row driver and the bench's kit cells are on their schematics (the
run's notes name them, and its table says "met on the schematic" for decks
that hold them). "Schematic" is the same row with the core on its schematic:
from the first cut's clean-clone run (commit d3751da, 2026-12-22), whose
dead-time, reset and energy decks ran more phases, cases or events than
today's (the same codes and phase steps); for quench and recharge from
`signoff sim signoff/channel.toml quench|recharge --corner
tt,ss_cold,ss_hot,ff_hot,sf_cold --schematic` on today's decks (commit
0db3d7b), since the first cut's quench deck armed the core too briefly at the
ss corners and read short there (docs/failures.md).

| row (specification) | limit | schematic | extraction | where (extraction) | bench |
|---|---|---|---|---|---|
| count_every_avalanche | = 1 | 1 (90 of 90) | 1 (90 of 90 avalanches counted) | all 5 corners | train (d_cosim) |
| photon_train_avalanches | >= 40 | 90 | 90 | all 5 corners | train |
| rearm_every_event | 0 | 0 | 0 | all 5 corners | train |
| photons_under_mr | >= 3 | 18 | 18 | tt, ss_cold, ss_hot, sf_cold (18 to 19) | train |
| photons_after_rearm | >= 3 | 4 | 4 | ff_hot (4 to 6) | train |
| rearm_after_reset | 1 | 1 | 1 | all 5 corners | reset |
| quench_time | <= 3 ns | 1.017 ns (ss_cold) | 1.133 ns | ss_cold | quench |
| quench_time_mismatch | <= 3 ns | 1.057 ns (ss_cold, sample 15) | 1.175 ns | ss_cold, sample 30 of 30 | quench |
| recharge_time | <= 2 ns | 0.605 ns (ss_hot) | 0.687 ns | ss_hot | recharge |
| recharge_time_mismatch | <= 2 ns | 0.614 ns (ss_hot, sample 5) | 0.701 ns | ss_hot, sample 30 of 30 | recharge |
| dead_time_fine_d4 | 10 to 18 ns | 13.85 to 16.63 ns | 13.85 to 16.96 ns | 40 events: 8 phases x 5 corners; worst ss_cold | deadfine |
| dead_time_fine_d31 | 64 to 72 ns | 67.85 to 70.62 ns | 68.09 to 70.70 ns | 20 events: 4 phases x 5 corners; worst ss_cold | deadfine |
| dead_time_coarse_d4 | 80 to 88 ns | 84.09 to 86.69 ns | 84.09 to 86.71 ns | 20 events: 4 phases x 5 corners; worst ss_cold | deadcoarse |
| dead_time_coarse_d31 | 512 to 520 ns | 516.09 to 518.22 ns | 516.09 to 518.21 ns | 10 events: 2 phases x 5 corners; worst ss_cold | deadcoarse |
| idle_current | <= 20 uA | 3.44 uA | 3.43 uA | tt | idle |
| energy_per_count | <= 15 pJ | 10.89 pJ | 10.94 pJ (core 0.77, row driver 1.10, logic 9.08) | tt | energy |
| stopped_clock_current (stretch) | <= 5 uA | 1.01 uA | 1.01 uA | ff_hot | stopped |
| min_fine_dead_time (stretch) | <= 8 ns | 9.83 ns, **missed** | 9.83 ns, **missed** | tt, worst of 8 phases | deadmin |
| core_quench_time (signoff/core.toml) | <= 3 ns | - | 1.133 ns | ss_cold (0.80 to 1.13 over 5 corners) | corequench (benches/quench.sp on `core` alone) |

The drawn core (`signoff/core.toml`, same run): **234.13 um^2** (17.51 x
13.38 um; `core.area_um2`), 33 devices and 6 ports matched by LVS, 38.3 fF
of extracted wiring in all (`core.wiring_fF`), 3.0 fF of it on the anode.
The anode's capacitance as the avalanche sees it, devices and extracted
wiring together (bench `coreload`: the anode ramped 0 to 1.2 V in 0.5 ns
with mr low, the charge over the swing), is **26.1 fF at tt**, 23.6 to
28.4 fF over the five corners (`signoff sim signoff/core.toml coreload
--corner tt,ss_cold,ss_hot,ff_hot,sf_cold`, commit 0db3d7b; 22.8 fF on the
schematic at tt), against `architecture.md`'s front-end budget of 50 fF.
`coreload` has no row, so `signoff run` does not run it: the figure comes
from that `signoff sim` run only.

![The drawn core](docs/core_layout.png)

`docs/core_layout.png` is generated by `layout/plot.py` (`make layout-png`)
from the GDS that `layout/core.py` writes: one row of PMOS in the n-well over
one row of NMOS, every gate vertical (the Schmitt trigger's stacks in one
orientation); MQ (top left) and MR (below it) are two fingers each sharing
the anode as their middle drain; the sense input's devices have tap columns
on both sides; pg runs along the top, ng along the bottom, `mr` in the right
half, none beside the anode; the keeper's six L = 10 um devices lie below
under one poly sheet at VDD; one VSS; every port labelled on met1.

Not built yet, and so unmet (listed in `signoff/pending`): the model's rows
(model_dead_time_agreement, model_count_rate, model_count_rate_photons), the
logic bench's rows (logic_bench_*, logic_reset_failures) and the flow's rows
(flow_*). The planted faults, each applied to a copy by the same run:
`state_on_free_clock` (the state flops and step counter on the free clock) is
caught by idle_current (71.4 uA at tt); `dead_follows_sense` by
count_every_avalanche (0.911 at ss_cold); `reset_holds_mr` by the directed
logic bench's reset checks (`make logic-tb`: 270 reset failures);
`sync_on_free_clock` (the two synchroniser flops on the free clock) by the own
test of the clock structure, but not by idle_current, which it raises to only
12.8 uA: a listed miss (design review, S3). The logic's Yosys netlist misses
500 MHz in OpenSTA at the kit's ss Liberty (1.60 V) by 0.46 to 0.80 ns
(listed, `holdoff_sta`); on transistors at the project's ss corners (1.62 V)
every event above was counted and timed.

Also printed by the benches (same run, extraction): deadfine's d0w1 7.85 to
10.96 ns; the train's shortest low gap between row pulses 1.97 ns and largest
SPAD charge per avalanche 1.16 pC; the reset bench re-arms 17.2 to 19.3 ns
after a release (allowed: the hold-off + 8 ns + the reset synchroniser's 2
clocks, 22 ns). The block decks (`benches/blocks/`, run with `signoff sim` on
the blocks' schematics at the five corners and over 30 mismatch samples)
meet every block budget of `architecture.md`; the thinnest is the sense
trigger's V_TH-, 0.258 V at ss_cold in the worst of 30 samples against
0.25 V. No row names the block decks, so CI does not run them.

![One event of the photon train at tt](docs/train_event.png)

`docs/train_event.png` is generated by `meas/plot_event.py` from the first
cut's train bench at tt (`make sim` makes the same plot in `build/sim/`, now
on the extracted core).

## Changes against architecture.md

- **Quench interlock (second review, case 1):** MQ is held off while `mr` is
  high or `ng` is not yet low, no longer for the whole of `rch`; the quench
  block's port `rch` is `mr` (`cells/quench.spice`). An avalanche late in a
  long recharge pulse is quenched and held, and counted when `rch` ends.
- **Logic:** the step counter is a 5-bit LFSR whose start state is mapped
  from the code before the code register; a kit `clkbuf_8` after the main
  clock gate drives the flops, and a fourth gate (`u_cg_step`) clocks the
  counter on step edges. Still only `u_cg_main` sees the free clock.
- **Decks:** the bench SPAD's junction capacitance is drawn in the deck, so
  the current through `vspad` is the SPAD's own (onset = it rising through
  ilatch); the dead-time decks are one deck a bench (`deadfine` holds d4w1,
  d31w1 and d0w1; `deadcoarse` d4w1 and d31w1), since a row's figure names
  its bench.
- **Planted faults:** `reset_holds_mr` is aimed at the directed logic bench
  (seconds) rather than rearm_after_reset (the reset deck at five corners).

## Set-up and use

On a machine of this project's kind (ngspice 45, openvaf, Icarus Verilog,
Yosys with read_slang, KLayout's Python module, Magic and Netgen, the sky130A
kit under `$PDK_ROOT`, and `signoff` on PATH), from a fresh clone:

    make sim     # set-up, then the channel on the photon train at tt: counts,
                 # and a plot of one event in build/sim/event.png
    make test    # set-up, then every test: pytest and both sign-off runs

`make` builds what the benches need: the SPAD's OSDI (`build/models`), the
logic's kit-cell netlist and d_cosim object (`build/holdoff`), the photon
train (`build/train`) and the drawn core's GDS (`build/layout/core.gds`, by
`layout/core.py` under `$PYTHON_EXE`, a Python with the klayout module). A missing tool stops `make` with its name; only the
sky130A kit is accepted (`make PDK=nokit` is refused).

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
rtl/       holdoff.sv (the hold-off logic)          tb/  its directed bench
models/    spad.va (bench SPAD)                     mk/  make fragments
benches/   ngspice decks, one figure family each; blocks/: block-level decks
meas/      Python (numpy) measurements of the decks' raw files
flow/      Yosys-to-SPICE converter, ABC script, OpenSTA script
signoff/   channel.toml, core.toml, the locked limits, pending
tests/     pytest; cases/ (inputs written here), faults/ (planted bugs)
docs/      review.md (review table), failures.md (design failures), the PNGs
```

## CI time, measured

Measured in the same clean-clone run (8 cores). Each phase's core time is
the kernel's user plus system time of all its processes
(`meas/ci_phase.py`, which `.ci/run` and `make test` wrap around each
phase); `python3 meas/core_minutes.py` prints this table at the end of CI.

| phase | wall (min) | core-minutes |
|---|---|---|
| setup (pip) | 0.0 | 0.0 |
| build (make all: OSDI, logic, train, GDS) | 0.0 | 0.1 |
| pytest (200 passed, 1 xfailed) | 0.4 | 0.4 |
| signoff run signoff/core.toml (drc, lvs, pex, corequench) | 0.1 | 0.3 |
| signoff run signoff/channel.toml (rows, planted faults) | 28.7 | 141.2 |
| **all of CI** | **29.2** | **142.0** |

The channel's sign-off phase by bench (each run's log time less its deck's;
one core a run):

| bench | runs | core-minutes | longest run (min) |
|---|---|---|---|
| deadcoarse | 5 | 60.7 | 14.3 |
| deadfine | 5 | 30.2 | 6.9 |
| deadmin | 1 | 1.6 | 1.6 |
| energy | 1 | 2.5 | 2.5 |
| idle | 1 | 2.0 | 2.0 |
| quench | 155 | 6.4 | 0.1 |
| recharge | 155 | 8.7 | 0.1 |
| reset | 5 | 13.8 | 3.0 |
| stopped | 1 | 2.1 | 2.1 |
| train | 5 | 4.1 | 0.8 |
| planted faults' reruns (idle x2, train x5) | 7 | 10.1 | 2.2 |
| all decks | | 142.1 | |

On two cores, estimated (not measured): the serial phases as they are
(0.5 min) plus the sign-off's 141.5 core-minutes over two cores, about
72 minutes, inside CI's 120; no single run (14.3 min at most) holds it up.
The first cut took 221.5 deck core-minutes; what cut it: fine d31 at 4
phases (`architecture.md`), deadcoarse leaving reset in the fine range (no
80 ns power-up hold-off to wait out) with its d31 photons 525 ns apart, the
reset deck's four cases closer together (340 ns in place of 500), the energy
deck's 4 identical events in place of 10, and `reset_holds_mr` aimed at the
directed logic bench. No solver setting was changed.
