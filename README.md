# klaxon-quench

One photon-counting channel for one SPAD on SKY130 (1.8 V devices only), for
the pixel array of an NV-centre magnetometer: an anode sense Schmitt trigger,
a PMOS quench with its predriver, an NMOS recharge switch with its driver and
a keeper, a row-line output driver, and a clock-gated counter-and-comparator
hold-off in SystemVerilog on sky130_fd_sc_hd. It quenches an avalanche within
3 ns, holds the SPAD off for a programmed dead time (fine: 2 ns steps of the
500 MHz clock; coarse: 16 ns steps), recharges it, and marks each event on the
row line. The bench SPAD is a Verilog-A model after the Mita I-V form.

This is the first cut (stage 1 of `architecture.md`): the whole channel on
transistors, meeting its rows at typical; corners, mismatch and layout are the
next stage, the system model, the logic's own bench and its OpenROAD flow the
one after.

## Block diagram

```
 vcath = vbd(T) + vex (bench)
        |
      [SPAD]  models/spad.va: Mita I-V, latch on an internal node, photon pin ph
        | anode (200 fF SPAD + front end)
        +------------------+----------------------+-------------------+
        |                  |                      |                   |
   [sense] Schmitt    [quench] MQ: PMOS      [recharge] MR: NMOS    keeper MK
   cells/sense.spice  VDD->anode, predriver  anode->VSS, driver,    (in recharge,
        |             off while mr or ng     on only once pg high   weak, always on)
        |                  ^ pg  ^ mr            ^ ng  ^ mr
        | sense            |     |               |     |
        +--> [holdoff] rtl/holdoff.sv (sky130_fd_sc_hd) -- mr, rch -----+
                 ^ clk 500 MHz, rst_n, dly[4:0], wid[4:0], coarse
                 +-- dead --> [rowdrv] cells/rowdrv.spice --> row (crow = 300 fF)
```

`cells/frontend.spice` wires the four analog blocks; `cells/channel.spice`
adds the logic as a netlist of kit cells (transistors), and
`cells/channel_cosim.spice` adds it as RTL through ngspice's d_cosim.

## Results

Figures of `signoff run signoff/channel.toml` (the run named in each row),
on the schematic (the core is not drawn yet). Rows not met, and rows not
built yet, are in `signoff/pending`, which CI prints.

Run: `signoff run signoff/channel.toml` inside `bash .ci/run` on a clean
clone of commit d3751da (2026-12-22, 8 cores, 43.8 min wall for the whole CI),
verdict **SIGNOFF OPEN**. Each figure is the worst over the corners (and
mismatch samples) the row names, on the schematic; "bench" is the deck that
made it.

| row (specification) | limit | figure | where | bench |
|---|---|---|---|---|
| count_every_avalanche | = 1 | 1 (90 of 90 avalanches counted) | all 5 corners | train (d_cosim) |
| photon_train_avalanches | >= 40 | 90 | all 5 corners | train |
| rearm_every_event | 0 | 0 | all 5 corners | train |
| photons_under_mr | >= 3 | 18 | ss_cold (18 to 19) | train |
| photons_after_rearm | >= 3 | 4 | tt (4 to 6) | train |
| rearm_after_reset | 1 | 1 | all 5 corners | reset |
| quench_time | <= 3 ns | 0.965 ns | ss_hot | quench |
| quench_time_mismatch | <= 3 ns | 1.046 ns | ss_cold, sample 24 of 30 | quench |
| recharge_time | <= 2 ns | 0.605 ns | ss_hot | recharge |
| recharge_time_mismatch | <= 2 ns | 0.614 ns | ss_hot, sample 5 of 30 | recharge |
| dead_time_fine_d4 | 10 to 18 ns | 13.85 to 16.63 ns | 40 events: 8 phases x 5 corners | deadfine |
| dead_time_fine_d31 | 64 to 72 ns | 67.85 to 70.62 ns | 40 events | deadfine |
| dead_time_coarse_d4 | 80 to 88 ns | 84.09 to 86.69 ns | 20 events: 4 phases x 5 corners | deadcoarse |
| dead_time_coarse_d31 | 512 to 520 ns | 516.09 to 518.22 ns | 10 events: 2 phases x 5 corners | deadcoarse |
| idle_current | <= 20 uA | 3.44 uA | tt | idle |
| energy_per_count | <= 15 pJ | 10.89 pJ (logic 9.09, row driver 1.10, quench 0.57, recharge 0.06, sense 0.06) | tt | energy |
| stopped_clock_current (stretch) | <= 5 uA | 1.01 uA | ff_hot | stopped |
| min_fine_dead_time (stretch) | <= 8 ns | 9.83 ns, **missed** | tt, worst of 8 phases | deadmin |

Not built yet, and so unmet (listed in `signoff/pending`): the model's rows
(model_dead_time_agreement, model_count_rate, model_count_rate_photons), the
logic bench's rows (logic_bench_*, logic_reset_failures) and the flow's rows
(flow_*); the drawn core, so no row is yet on an extraction. The planted
faults: `dead_follows_sense` is caught by count_every_avalanche,
`reset_holds_mr` by rearm_after_reset, and `sync_on_free_clock` by the own
test of the clock structure, but not by idle_current, which it raises to only
12.8 uA (listed). The logic's Yosys netlist misses 500 MHz in OpenSTA at the
kit's ss Liberty (1.60 V) by 0.46 to 0.80 ns (listed, `holdoff_sta`); on
transistors at the project's ss corners (1.62 V) every event above was
counted and timed.

Also printed by the benches (same run): deadfine's d0w1 7.85 to 10.6 ns; the
train's shortest low gap between row pulses 1.97 ns and largest SPAD charge
per avalanche 1.14 pC; the reset bench re-arms 17.2 to 19.2 ns after a
release (allowed: the hold-off + 8 ns + the reset synchroniser's 2 clocks,
22 ns).

![One event of the photon train at tt](docs/train_event.png)

`docs/train_event.png` is generated by `meas/plot_event.py` from that run's
train bench at tt (`make sim` makes the same plot in `build/sim/`).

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

## Set-up and use

On a machine of this project's kind (ngspice 45, openvaf, Icarus Verilog,
Yosys with read_slang, the sky130A kit under `$PDK_ROOT`, and `signoff` on
PATH), from a fresh clone:

    make sim     # set-up, then the channel on the photon train at tt: counts,
                 # and a plot of one event in build/sim/event.png
    make test    # set-up, then every test: pytest and the sign-off run

`make` builds what the benches need: the SPAD's OSDI (`build/models`), the
logic's kit-cell netlist and d_cosim object (`build/holdoff`), and the photon
train (`build/train`). A missing tool stops `make` with its name; only the
sky130A kit is accepted (`make PDK=nokit` is refused).

## Sign-off

`signoff` is a tool the project needs: it judges what the project builds
(`signoff run signoff/channel.toml`), and only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is
listed in `signoff/pending`. The specification's rows are locked in
`signoff/channel.limits.toml` (a copy of the project's lock, unchanged).

## Tree

```
cells/     one analog block a file, the channel tops, the logic's d_cosim view
rtl/       holdoff.sv (the hold-off logic)          tb/  its directed bench
models/    spad.va (bench SPAD)                     mk/  make fragments
benches/   ngspice decks, one figure family each; blocks/: block-level decks
meas/      Python (numpy) measurements of the decks' raw files
flow/      Yosys-to-SPICE converter, ABC script, OpenSTA script
signoff/   channel.toml, the locked limits, pending
tests/     pytest; cases/ (inputs written here), faults/ (planted bugs)
docs/      review.md (review table), failures.md (design failures)
```

## Core-minutes per bench

Measured in the same run by `python3 meas/core_minutes.py` (each run's log
time less its deck's; one core a run; 8 runs at once):

| bench | runs | core-minutes | longest run (min) |
|---|---|---|---|
| deadcoarse | 5 | 76.3 | 16.0 |
| deadfine | 5 | 57.3 | 12.9 |
| deadmin | 1 | 1.8 | 1.8 |
| energy | 1 | 5.7 | 5.7 |
| idle | 1 | 2.1 | 2.1 |
| quench | 155 | 6.7 | 0.1 |
| recharge | 155 | 9.8 | 0.1 |
| reset | 5 | 28.9 | 6.4 |
| stopped | 1 | 2.1 | 2.1 |
| train | 5 | 4.7 | 1.0 |
| planted faults' reruns | 11 | 22.7 | 4.4 |
| all | | 218.1 | |

The whole CI (pytest, 173 tests, then the sign-off run) took 43.8 minutes on
8 cores; the dead-time decks bound it.
