# Design failures met on the way

Each: what failed, its cause, and the fix.

## Analog blocks
- **A classic 6-T Schmitt trigger put V_TH+ at 0.89-1.0 V** (limit 0.85 V). Cause: the series input pair is weak, and lengthening the feedback NMOS added 14 fF on the internal node (delay 0.47 ns). Fix: one strong input NMOS against a weak PMOS stack, PMOS feedback for V_TH-, and a `sense`-gated PMOS for V_TH+ (cells/sense.spice).
- **A three-inverter output chain made the sense slower** (0.48 ns at ss_cold). Cause: the first inverter's weak pull-up. Fix: a single output inverter and small gates on the internal node.
- **V_TH- at ss_cold over mismatch reached 0.253 V** (floor 0.25 V). Fix: mp1 0.84/0.56, mp3 1.8 um, mph L 0.4: now 0.261 V at worst of 30 samples (about 2 sigma above the floor: 30 samples prove little there).
- **MQ at L = 0.15 um leaked 53 nA/um at ff_hot**, so "keeper >= 10x MQ's leakage" and "keeper <= 2 uA" could not both hold over the keeper's 1.4x spread. Fix: MQ at L = 0.18 um, about 20x less leakage for 8 % less drive.
- **A single keeper device needs L of about 60 um.** Fix: a stack of six L = 10 um devices; its channel charge lifts the anode about 50 mV for about 100 ns after MR, well under the 0.12 V re-arm level.
- **The quench loop is a latch, and the operating point may take either state** (anode at 0 V, or held at VDD with `sense` high). In the quench bench 19 of 30 mismatch samples started quenched and measured nothing. Fix: the quench and recharge benches arm the front end with a first recharge pulse, as the logic does after reset; in the channel, a loop that came up set gives one hold-off after reset (the train counts from the first re-arm after reset).
- **Holding MQ off for the whole recharge pulse lost late avalanches** (second review, case 1). Fix: MQ is held off by `mr` and by `ng`, not by `rch` (docs/review.md, C1).

## Bench SPAD
- **The SPAD unlatched 4 mV early** (anode 1.0109 V instead of 1.0146 V). Cause: the reset gate was 2 % of ilatch wide. Fix: 0.5 % of ilatch.
- **Three operating-point solutions of the latch state** (0, 1/2, 1). Newton starts at 0; a bench that needs the SPAD latched at t = 0 holds the photon pin high at t = 0, which leaves 1 as the only solution.
- **`.gitignore`'s `*.raw` hid the committed raw test inputs.** Fix: no waveform file is committed; the tests run the committed generators (tests/cases/make_raw.py, make_channel_raw.py) into a temporary folder.

## Logic
- **The first netlist missed ss timing by 2.5 ns.** Cause: an unbuffered compare path (counter, mux, xor, or4) behind a 27-load reset net, all clocked straight from a dlclkp_1 with a 0.65 ns edge. Fix: a registered look-ahead compare on a 5-bit LFSR step counter whose start state is mapped from the code before the code register; a clkbuf_8 after the clock gate; a buffered reset net; mapping on the ss Liberty. Slack came to -0.29 ns (ss_100C_1v60) and -0.54 ns (ss_n40C_1v60), and to -0.46 and -0.80 ns after the fix of the row dip below: still open (signoff/pending, `holdoff_sta`).
- **The first event after reset went wrong on transistors at ss_cold** (a 70 ns hold-off for codes 0, 0; deadmin saw 4 avalanches of 8 photons). Cause: the reset release's removal timing (-0.08 ns in STA) with the first netlist. Fix: the prescaler clears on `rst_n` directly (its clock is stopped at release), the rest of the reset net buffered: removal slack now positive, and deadmin at ss_cold counts all 8 events.
- **`abc -D` did nothing.** Cause: this Yosys's default ABC script ignores it. Fix: an explicit ABC script (flow/abc_ss.script) with a driver and load constraint.
- **A torn code sample could load the LFSR's lock-up state.** Fix: the end-of-phase detect also matches the lock-up state.
- **The converter failed on a port wired straight to another port** (the `dead_follows_sense` fault's netlist). Fix: `insbuf` in synthesis.
- **ngspice could not find the kit cells inside the netlist cell**: a cell given as a `netlist` is included as it is. Fix: the generated netlist includes the kit's cell netlists itself.
- **d_cosim with Icarus printed "time reversal" errors** (107 in the train at tt). Cause: ngspice cut back time steps by up to 9 ps after Icarus had advanced, and Icarus's tick was 1 ps. Fix: the logic's object runs at a 10 ps precision (RTL timescale, and a run-time copy of the kit's cell models with 10 ps precision).

## Benches and measurements
- **A transistor-level dead-time deck with a 2 ps step limit ran over 10 minutes for 175 ns.** Cause: `.tran 2p` caps the step at 2 ps. Fix: `.tran 0.5n` (edges still set small steps) and the KLU solver: about 1 minute.
- **The train counted 91 row pulses for 89 avalanches.** Cause: the row is high during reset, and a quench loop that came up set gives one hold-off after reset; neither is an avalanche. Fix: the train counts from the first re-arm after the last release of reset, and fails if any avalanche comes before it.
- **Four measurement bugs found by the synthetic-waveform tests**: the avalanche charge left out the ends between the ilatch crossings and the nearest samples; an event that never re-armed crashed the unarmed count; the reset bench took a row glitch as a count; the energy script read a run that ended before its windows. Each fixed in meas/, with its test.
- **The row dipped for about 150 ps at E0** (seen on transistors in deadcoarse, at tt). Cause: `armed_q` (the complement of `open_q`) fell at the same edge at which `busy` rose, so `dead = busy | (sense & armed_q)` had a static hazard between two flops' clock-to-Q. The train's count merges gaps under 1 ns, so it did not show there. Fix: `open_q` takes `busy` one edge late, so `armed_q` falls a clock after `busy` has risen; the row now shows one rise per event.
- **The first photon of deadcoarse found the SPAD quenched**: a quench loop that came up set at power-up gives one coarse hold-off (80 ns) after reset. Fix: the deck's first photon waits 120 ns after reset; the energy bench's idle window starts at 60 ns.

## Drawn core (layout/core.py)
Each found by the sign-off's DRC (KLayout's deck and Magic's full rules) or LVS while drawing, and fixed in the script:
- **poly.2 at MR's gate bridge**: the ng pad's poly stood 5 nm above the bridge, leaving 10 nm slots. Fix: the bridge covers the pad.
- **mpd's second finger open, and poly.2**: the poly bar under the PMOS row stopped 20 nm short of the finger's end cap. Fix: the bars reach 0.12 um from the diffusion.
- **npc.2**: two npc squares 0.24 um apart on a diagonal, and grow-then-shrink dropped their thin join. Fix: one npc band over the channel.
- **li.1, li.c1 and ct.4**: the taps' li began at the first licon, leaving slivers and a rail mcon without li. Fix: li covers the whole tap.
- **li.3**: pad li (0.085 um above and below the cut) came 0.14 um from the anode drain's li. Fix: those pads take their li margin left and right.
- **licon.9 and psdm.5a (Magic only)**: a poly contact must be 0.235 um from a p-tap, not 0.19. Fix: the VSS rail and the keeper lowered by 0.05 um.
- **ct.2**: an extra mcon for the keeper's VSS tie sat beside the rail's own. Fix: the tie joins the rail in met1.

## Benches (stage 2)
- **The quench bench armed the core for too short a time** (found when drawing the core). Its first recharge pulse lasted 1 ns; at ss_cold and ss_hot `sense` fell only after it ended, so MQ came back on and the photon found the anode at 0.33 V (schematic, ss_cold) to 0.72 V (extraction, ss_cold), not 0 V: the quench time read short (0.875 ns on the schematic at ss_cold against 1.02 ns from an armed start). Fix: the arming pulse is one clock (2 ns), as the logic gives it, the photon comes at 4 ns, and the deck prints the anode just before the photon (`armed_v`); an unarmed start prints time_ns = 1000, so the row fails there.
- **The idle and stopped decks' last `find ... at=` measures failed** ("out of interval" at the run's last point; nothing used them). Fix: read them one nanosecond before the end.

