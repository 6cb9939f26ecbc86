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

RESULTS_TABLE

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

CORE_MINUTES
