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

### Logic rewrite (issue 7: 500 MHz at the slow corner, minimum dead time, the logic bench)
- **The LFSR counter's code maps were most of the logic and still missed 500 MHz** (248 cells, 150 of them mapping the codes to LFSR start states; -0.46 ns at ss_100C_1v60, -0.80 ns at ss_n40C_1v60). Causes, from the STA paths: flops on the clkbuf_8's output launched into the enables of second-level gates clocked ahead of that buffer (u_cg_step, u_cg_pre: the buffer's 0.35 ns came off the cycle), through a buffer and an or2; and open_q, a set flop (dfstp_1: 1.26 ns clock-to-Q at ss_n40C_1v60), fed u_cg_main's enable (-0.39 ns, hidden behind the worse paths). Fix: a down counter loaded with the code itself (no map, no code register or its gate); the hold-off state and the counter on the step clock (u_cg_step, a dlclkp_4 on the main gate's output), where they change, so that `hit` alone ends a phase and only the step gate's enable looks at the prescaler; that enable is one instantiated nand2b_1 from two flops; u_cg_main's enable comes from reset flops on the unbuffered gated clock (s2, armed_q). Now 104 cells; +0.17 ns at ss_100C_1v60, -0.07 ns at ss_n40C_1v60 (make logic-sta), still open.
- **Yosys mapped the counter's enable to edfxtp_1** (0.97 ns clock-to-Q and 0.65 ns setup at ss_n40C_1v60: -0.69 ns). Fix: dfflibmap without enable flops (`-dont_use *edf*`); the counter then sat on its own step clock and needs no enable.
- **ABC chose an or2_2 (0.68 to 0.74 ns at ss_n40C_1v60) and o21ai_0 cells on the critical paths**, and its timing report starts at the asynchronous code inputs (false paths for the flow): it does not see which paths count, nor the load that its upsized gates (nor2_4, nor2_8) put on the flops (clock-to-Q up to 0.89 ns). Its target (-D, in the script or on the command) changed nothing, and other scripts (&nf, amap, no buffering or sizing) were worse by 0.1 to 1 ns. Fix in part: the step gate's enable instantiated (above), a second copy of busy (busy_c) for the counter's load, and gclk (s1, mr) through a kit clock delay buffer (clkdlybuf4s15_1) so that it arrives with sclk, whose flops feed mr's. The -0.07 ns left is the counter's own loop as ABC sizes it; the flow's sizing is where it is to close.
- **`mr` as `rch & ~rd` (a gate after two flops) failed rearm_after_reset at ss_cold** (reset bench: re-armed 131 ns and 51 ns after the first releases, never after the last two). The gate delayed mr's rise by about 0.5 ns and not its fall, so the recharge switch was on 1.6 ns in place of 2 ns; ng then fell while `sense` was still falling, MQ came on for a moment and left the anode at 0.23 to 0.31 V, which the keeper takes over 100 ns to pull below 0.12 V. deadfine at ss_cold had passed on the same netlist. Fix: mr straight from its own flop on gclk again (set with rch's rise, on step edges only).
- **dly = 0 at E0 could stop the clock with the recharge switch on** (found while writing the bench's reset cases, before any simulation of it). With `rch` and `mr` rising at E0, the anode is recharged and `sense` may fall before the next edge, while armed_q falls only at that edge: u_cg_main's enable (sense | ~armed_q) would close the gate, leaving busy, rch and mr high with no clock. Fix: s2 (1 from E0 to the next edge) is in the enable too, on the unbuffered gated clock for its timing.
- **A state with rch or pen set and busy clear closed the gate and stayed** (the bench's deposited states): armed_q took ~busy, so the gate closed, and rch kept the synchroniser clear, so even an avalanche was not taken until the prescaler came round. No input sequence reaches it. Fix: armed_q takes ~(busy | rch | pen). Still open and not fixed: armed_q set by an upset while busy closes the gate on a running hold-off (as open_q could before); the bench leaves that state out, and says so.
- **Minimum fine dead time, attempt 2** (row min_fine_dead_time, deadmin, 8 ns at tt; attempt 1: 9.83 ns, dly = 0 acting as 1): dly = 0 now starts `rch` at E0 from its flop (the channel's architecture, section "Operation", its code rules). deadmin at tt: **7.66 ns** at the worst of 8 phases (5.91 to 7.66 ns), met (on the final netlist; 7.58 ns on the one with the gated mr of the entry above, which shortened the recharge); at ss_cold 8.43 ns (the row is at tt only).
- **The bench's in-reset check failed 6 times on the RTL** at the very picosecond of a reset assertion (the check and the assertion in one time step, in either order). Fix: the periodic check looks 1 ps after its tick, and only once reset has been low for that picosecond; the assertion itself has its own check 1 ps after it.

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

## Re-arm reset and core redraw (issue 11)
`mr` now resets the sense trigger (cells/sense.spice: mpr pulls x high, the footer mnf cuts mn1 from VSS, an mr inverter inside the block); layout/core.py redrawn. Failures met on the way, each with what was run:
- **The race itself, measured with the new recharge deck on the old core** (848593f's cells and layout, the new benches/recharge.sp, `signoff sim signoff/channel.toml recharge --corner ss_cold,ss_hot,tt --samples 0` in a scratch copy): re-arm margin 0.343 ns at ss_cold, 0.467 ns at ss_hot, 0.945 ns at tt (the review's 0.33, 0.46, 0.94 ns); with `mr` cut to 1.0 ns the anode was left at 0.73 V (ss_cold) and 0.61 V (ss_hot). Cause: x's weak pull-up (mp1, mp2, sized for V_TH-) recharges x slowly, so `sense` falls late in `mr`. Fix: the reset; on the new core the margin is 1.65 to 1.82 ns over the five corners (1.61 ns at the worst of 150 samples) and the 1.0 ns `mr` leaves the anode at 0.053 to 0.092 V.
- **A reset too weak at ss_cold** (blocksense, first sizes: mpr W=0.42, mr inverter n 0.42 um): `mr` at VDD/2 to `sense` at VDD/2 took 0.52 ns at ss_cold with the anode held at VDD, and `sense` was still at 1.15 V 0.5 ns into `mr`. Cause: with the footer off, mpr alone charges x and mn1's source node, and a small inverter drove mnf's 3 um of gate. Fix: mpr W=0.84, inverter 1 um each way: 0.30 ns at ss_cold (0.33 ns at the worst of 30 samples), 0.20 ns at tt.
- **The footer costs trip delay** (not a miss, a thin margin): sense delay 0.263 ns at ss_cold against 0.236 ns without mnf, 0.289 ns at the worst of 30 samples (budget 0.3). A wider footer (W=4) bought 5 ps; a narrower mpr (0.42) 3 ps and a slow reset. Kept W=3; on the extraction the quench time rose from 1.133 to 1.183 ns at ss_cold (1.175 to 1.212 ns at the worst of 30 samples), inside the 0.1 ns allowed.
- **The recharge deck's first margin measure did not parse**: `.meas ... find v(sense) at=t_mr_end` (a measure's result as `at=`) stops ngspice ("Undefined parameter"). Fix: `find v(sense) when v(mr)=vdd/2 fall=1`.
- **Three cores at a 1 ps step took 10 s a run** (today's deck 3.6 s; the deck runs 155 times in CI). Fix: a 2 ps step (ngspice's default maximum step is the print step): 5.6 s a run; recharge_time moved by 0.2 ps at ss_cold (0.64519 to 0.64498 ns).
- **Layout, avoided before drawing** (no run failed): mnf in mn1's own strip would need a poly bar joining its two outer fingers past mn1's anode gates, and the mr inverter between mp3 and mpo would cross the x poly bar at L2 with its gate line (mr shorted to x). So mnf is its own strip right of the sense input's tap column, joined to mn1's sources by a met1 jumper, and the inverter stands after mpo/mno. DRC (KLayout and Magic), LVS and extraction passed on the first drawing.

## Flow (stock OpenROAD flow, flow/orfs/)
- **The flow removed the RTL's clkbuf_8 and its reset buf_4**, and the tree builder then balanced the gated clocks with three delay buffers and two clkbuf_2 levels ahead of the synchroniser and state flops (1.5 ns of gated-clock latency at the slow corner; setup slack -1.67 ns). Cause: timing-driven global placement calls `remove_buffers`, which takes any buffer not marked. Fix: the SDC marks the RTL's own kit cells (`u_*`) dont_touch.
- **Clock-tree synthesis then stopped with ODB-0370** ("disconnect term A of dont_touch instance u_gclk_buf"): the tree builder split the main gate's output into a register net and a clock-gate net, moving the kept clkbuf_8. Fix: `flow/orfs/pre_cts.tcl` has the tree builder skip the main gate's output net (the RTL's own balanced fan-out to the clkbuf_8 and the second-level gates); it builds trees below them only. Skipping the clkbuf_8's output as well is not possible: the latency balancer then tries to put buffers ahead of it (ODB-0370 again).
- **The flow put a clkdlybuf4s15_1 on every port but clk** (sense, rst_n, rch, mr, dead; 0.4 to 0.9 ns each at the slow corner): `buffer_ports` took the delay cell as its buffer. That delayed the asynchronous onset path (sense to dead) and clk to re-armed. Fix: DONT_BUFFER_PORTS = 1; the SDC sets the ports' loads and the flow sizes their drivers. The free clock never got a buffer (the tree builder skips a one-sink net): `clk` reaches only u_cg_main in the post-CTS netlist.
- **Dummy loads on the gated clocks**: the tree builder added clkbuf_2 dummy loads to balance leaves; each switches every gated cycle and times nothing. Fix: `-dont_use_dummy_load` in CTS_ARGS.
- **The stock tree on the RTL's gated clocks cost energy and latency**: H-trees of three clkbuf_2 on each of the four gated nets of the committed RTL raised the logic's energy to 12.9 pJ an event at tt (energy_per_count 14.75 pJ against 15) and added 0.5 ns of latency at the slow corner. Fix: `pre_cts.tcl` has the tree builder leave every net driven by the RTL's own kit clock cells (named u_*: clock gates, clock buffers, clock delay buffers) as drawn; a first cut matched dlclkp and clkbuf only, and the RTL's later clkdlybuf4s15_1 clock buffer got an H-tree of three clkbuf_2 for its two flops; same RTL: logic 10.7 pJ, energy_per_count 12.6 pJ. Those cells lose their dont_touch for the tree builder only, so that a planted fault that puts flops on `clk` still gets its tree (ODB-0370 otherwise).
- **Setup at the slow corner (ss_n40C_1v60) is not met**: -0.72 ns on the RTL of 2026-12-23 07:12 (the down-counter, uncommitted), -1.17 ns on the committed LFSR RTL; hold (+0.08, +0.11 ns at ff_n40C_1v95), period and routed DRC are met. Cause (the routed block's worst paths at the slow corner): the down-counter's ripple through two half adders, an xor and a mux (c[0] to c[3]: 2.41 ns from clock pin to D, against 2.0 less 0.32 ns of setup), and the main gate's enable from s2 (a dfrtp_1 on the gate's output: 0.59 ns of gate, 1.04 ns clock to Q, a buffer and two gates, then the gate's 0.38 ns setup: -0.61 ns). Synthesis on the slow Liberty (LIB_FILES) gained 5 ps; the stock tree under the RTL's clock delay buffer gained 90 ps for three clkbuf_2 on every gated cycle (not taken). Open: it needs the RTL (a look-ahead or registered borrow in the counter; a shorter path from a faster flop into u_cg_main's enable).
- **Closing setup at the slow corner, the lead's attempts after the two helpers' first cut** (the flow's setup slack, worst of both corners, is at ss_n40C_1v60 every time; each run is `make flow-report`):
  - The counter's upper borrows registered one step ahead (z flags): ORFS's synthesis still gave -0.76 ns, now through an o32a_2 (0.98 ns) and an or3_2 (1.33 ns) on the load path. Its ABC maps at tt; repair_timing, even with the footprint rule lifted (MATCH_CELL_FOOTPRINT = 0, kept), stalled at the same figure. Dropped.
  - u_cg_main's timed enable as one set flop (`open_q = s2 | ~armed_q`) on the GATE of an sdlclkp_4, sense and rst_n on its SCE: -0.20 ns, but a deposited state with open_q clear and armed_q clear closed the gate on a running hold-off and never recovered (236 failures in the logic bench). Dropped: a design is not made weaker for a figure.
  - The flow fed the project's own synthesis (mk/logic.mk's netlist, ABC for delay at ss_n40C_1v60, bus ports kept) through ORFS's SYNTH_NETLIST_FILES: -0.36 ns on the helper's RTL; with u_cg_main an sdlclkp_4 (a sharp gclk_g edge) whose GATE is s2 | ~armed_q through one nand2b_2 and whose SCE takes sense and rst_n: **-0.27 ns**, kept. Ten endpoints stay negative, the worst the hold-off state flops on sclk fed from flops on the earlier gclk_g and the gate's own enable (its setup on GATE is 0.53 ns, the OR with SCE inside the cell). Open (signoff/pending): the cycle at ss_n40C_1v60 holds a gate's delay, a flop's clock-to-Q of 0.8 to 1.0 ns and 0.3 to 0.5 ns of setup before any logic; a scheme that launches the gate's enable and the state from clocks of equal latency is the next step.

## Solver: device bypass (issue 11)
- **Device bypass moved the dead-time decks' crossings by up to 205 ps** (the design review's D3; the architecture, Closing the specification (stage 4), Solver and stale files). `[spice] options` held `klu bypass=1`, judged on deadfine at tt only ("under 1 ps"). The rule: bypass stays only if no crossing of deadfine moves by more than 10 ps between runs with and without it, at ss_cold and at sf_cold. Measured on the design of main at 848593f (the core's extraction, the flow's netlist after clock-tree synthesis), one run folder a run: `signoff sim signoff/channel.toml deadfine --corner C -j 1 --out build/bypass/C_on` (the [vars] entry `bypass` then held `bypass=1`) and the same with `-D bypass=bypass=0 --out build/bypass/C_off`, then `SIGNOFF_VDD=V SIGNOFF_VEX=1.2 SIGNOFF_ILATCH=1e-4 SIGNOFF_TCLK=2e-9 python3 -m meas.compare_crossings build/bypass/C_on/spec/deadfine/C/deadfine.raw build/bypass/C_off/spec/deadfine/C/deadfine.raw` (V = 1.62 at ss_cold, 1.98 at sf_cold). It pairs every crossing of the SPAD current through ilatch, the anode through 0.12 V and sense, ng, mr, rch and row through VDD/2, event by event (301 pairs over 20 events), and compares each event's dead time as meas/dead.py prints it.
  - **ss_cold**: largest shift 190 ps (sense falling in event 4, the fourth d4w1 event, photon at 120.75 ns; mr rising there moved 110 ps and the anode's fall 103 ps); the dead time of that event moved 23.0 ps (16.0111 ns without bypass, 15.9881 with: its row fell last); the other 19 dead times within 2.7 ps. Without bypass the operating point took dynamic gmin stepping and came up with sense high (the quench loop set): a power-up hold-off after reset (row high 16.3 to 28.8 ns, ng falling at 28.27 ns) that the run with bypass does not have, 10 crossings with no partner. Its re-arm comes 1.2 ns before the deck's first photon (30 ns).
  - **sf_cold**: largest shift 205 ps (the SPAD current falling through ilatch in event 9, the first d31w1 event; sense rising there 88 ps, row rising 77 ps); mr and ng rising moved 49 and 43 ps in d4w1 events 4 and 7; no unpaired crossing; every dead time within 1.94 ps.
  - **deadcoarse at ss_cold** (same commands with deadcoarse): the same power-up hold-off only without bypass (10 unpaired crossings); largest paired shift 30.7 ps (the anode rising through 0.12 V in the first event); dead times within 1.10 ps.
  - The large shifts sit on slow edges: the avalanche current's tail through ilatch, sense falling while the trigger's weak pull-up recharges x, and flop outputs that moved 50 to 110 ps as a whole. My reading, not checked: those events lie near the synchroniser's capture boundary, where a flop's clock-to-Q stretches, so any change of the solver moves them. A dead time reads only the latest of anode, ng and row falling; it moved 23 ps once (ss_cold, event 4) and under 3 ps elsewhere.
  - Controls at ss_cold: a second run with bypass=1 gave the same raw data byte for byte (the runs are repeatable, so each shift is the option's); a run with `klu` alone gave the same data as `klu bypass=0` (ngspice 45's default is off).
  - **Run time** (`/usr/bin/time` on each `signoff sim`, which includes the core's extraction and the post script; four runs at once on four cores): deadfine ss_cold 160.8 s of CPU with bypass, 236.1 s without (x1.47); deadfine sf_cold 199.1 s and 271.2 s (x1.36); deadcoarse ss_cold 280.7 s and 438.7 s (x1.56). Wall time within 1 s of CPU time in each.
  - After the fix, `signoff sim signoff/channel.toml deadfine --corner ss_cold -j 1 --out build/bypass/ss_cold_final` on the committed configuration (`klu bypass=0`) gave the same raw data as the bypass=0 run above; it took 208.3 s of CPU against that run's 236.1 s (it ran beside pytest alone, not beside three other runs), so a single run's time spreads by some 10 %.
  - **Fix**: device bypass off in signoff/channel.toml (`bypass = "bypass=0"` in [vars], options `klu $bypass`; `-D bypass=bypass=1` runs a bench with it again) and in signoff/core.toml (`klu bypass=0`). Estimate, not measured: the last measured CI (93.6 core-minutes, of which the decks 80.6 and the dead-time decks 46.5) grows by 1.36 to 1.56 on its decks, to about 123 to 139 core-minutes, inside 200. CI was not run here; core.toml's own benches were not run with and without bypass.

## Logic, attempt 4 (issue 11)
The logic re-planned for the cycle at ss_n40C_1v60 (design review D1), the binary down counter kept. Each figure below is `make flow-report` (routed, the flow's slow corner) or `make logic-sta` (Yosys netlist, no wires) on the RTL named; paths from OpenSTA on the routed block (6_final.odb, its SPEF, ss_n40C_1v60 alone, the recipe of the tool notes, section "Layout, extraction and the flow").
- **The main gate's loop**, -0.16 ns before (sdlclkp_4: gate 0.40 + dfrtp_1 0.85 + nand2b_2 0.38 + GATE setup 0.53): now **+0.25 ns** routed. From the ss_n40C_1v60 Liberty: an sdlclkp's GATE and SCE setups (enable falling) are 0.58 to 0.60 ns, a dlclkp's 0.37 to 0.39 ns; a dfxtp_1's and a dfrtp_1's rising clock-to-Q are the same (0.72 to 0.74 ns at light load), the dfxtp_1's falling one 0.64 against 0.81 ns. So u_cg_main is a dlclkp_4 whose GATE is one nand3 of s2n (s2 stored inverted, a dfxtp_1, so that the gate closes on a rising Q), armed_q (a dfrtp_1: it must clear at once in reset, and closes the gate on a rising Q) and `~sense & rst_n` (one nor2b, asynchronous). The sense path to the gate has one more cell than SCE had: deadmin at tt is 7.59 ns (7.65 before).
- **Flops without an asynchronous reset**: s1, s2n, busy, the counter, hit, busy_c are dfxtp (busy, s1, s2n with a synchronous clear; reset opens u_cg_main and pen's asynchronous clear keeps sclk running in reset). rch, mr, pen, armed_q keep the asynchronous clear: the logic bench requires rch and mr off at once in reset, armed_q holds the gate open with the clock stopped, pen lets the step clock run. A first cut with rch cleared synchronously (routed -0.08 ns) gave 167 reset failures in the logic bench (rch still high in reset): not kept.
- **The counter's load** chosen last: c <= busy_c ? (hit ? wid : c - 1) : (dz ? wid : dly), where the inner choice is the codes' alone (false paths): -0.09 ns (logic-sta) on this form against -0.12 ns on a load = ~busy_c | hit form.
- **Result: flow_setup_slack -0.13 ns** (-0.127; was -0.265), hold +0.089 ns at the fast corner, routed DRC 0, period 2.0 (`make flow-report` on commit e5977ae); nine endpoints negative, -0.57 ns in all (was eleven, -1.49). Not closed: still open in signoff/pending. logic-sta gives -0.29 ns at ss_n40C_1v60 and -0.05 ns at ss_100C_1v60 (it was -0.07 and +0.14): ABC's mapping, which the flow's repair then resizes, is worse on this RTL (o21ai_0, a21boi_0 on the busy paths), so test_static_timing_slack_non_negative stays an expected failure.
- **What the routed paths are now** (slack at ss_n40C_1v60): busy_c (dfxtp_4, 0.79 ns) through an or2_0 (0.47 ns, left unsized), an a41oi_1 and an a21oi_1 into c[3] (-0.13); rch (dfrtp_1 falling, 0.86 ns) through a buf_6 and a nor3_4 into armed_q (-0.12: sclk's latency is 0.85 ns, gclk_g's 0.40, so a path from the step clock to gclk_g loses u_cg_step's 0.45 ns); c[0] through a buffer, o21ai, a21oi, o22ai into c[1] (-0.09); rch into s2n (-0.08).
- **Tried and dropped** (each measured on the named RTL): a registered borrow flag z2 (c[1:0] == 0, one more flop): logic-sta -0.12 ns, worse, since ABC rebuilt the rest; every state flop's next state written as a choice on busy with rch on busy_c: logic-sta -0.23 ns; ABC with a different sizing script (topo; upsize; dnsize; upsize, no buffering): logic-sta -0.15 ns but the flow -0.21 ns. rch as a dfxtp with a synchronous clear, the port `rch` that flop ANDed with arst_n (off at once in reset; logic bench 0 failures and 0 reset failures on it): the flow -0.10 ns, hold +0.15 ns (a scratch copy; not taken: 0.03 ns of gain did not close the row and would have meant rerunning every bench). ABC's mapping moves the worst path by 0.1 to 0.2 ns for small changes of the RTL; the flow's result is not monotonic in it.
- **The floor, cell by cell** (ss_n40C_1v60 Liberty, light loads; not closed, so written down): a loadable binary down-counter bit on one clock is clock-to-Q (dfxtp_1, 0.64 to 0.74 ns) + the toggle (xor2_1, 0.40 to 0.45 ns, with the borrow registered) + the load choice (mux2i_1, 0.17 to 0.46 ns; or the scan flop sdfxtp_1 with the choice inside, whose D setup is 0.65 ns falling) + setup (0.15 to 0.41 ns): 1.4 to 2.0 ns, so under the period only with every borrow registered (the flags need more flops on sclk, each about 0.7 pJ an event) and with the cells placed by hand, not by ABC. A path from a flop on sclk to one on gclk_g is the same plus u_cg_step's 0.45 ns. No encoding of the kept binary counter is shorter than the xor and the choice; a one-hot or shift counter (one cell a bit) is ruled out by energy_per_count (T4). Next step, not run: the counter bits and armed_q's D as instantiated kit cells (xor2, mux2i, borrow flags), armed_q's inputs from flops on gclk_g.
- Flops and clock cells on every-cycle clocks: none added (14 flops in a fine hold-off, as before; u_cg_main a dlclkp_4 in place of the sdlclkp_4). One kit gate added beside the gate (u_quiet, a nor2b); u_gate_en is a nand3 in place of a nand2b.
- Rerun on this RTL, the flow's netlist after clock-tree synthesis (one bench at one corner, `signoff sim signoff/channel.toml BENCH --corner C`): deadmin tt 7.59 ns (5.84 to 7.59 over 8 phases); deadfine ss_cold d4w1 14.59 to 16.34 ns, d31w1 68.59 to 70.09 ns; energy tt 11.82 pJ a count (logic 9.95, core 0.77, row driver 1.10; was 11.58 with logic 9.72); idle tt 3.24 uA; reset ss_cold armed_and_counted 1; train tt counted_ratio 1 (90 of 90); stopped ff_hot 1.01 uA. The logic bench: 8068 checks, 0 failures, 0 reset failures. Planted faults on patched copies: state_on_free_clock 106.5 uA and sync_on_free_clock 79.1 uA at tt (idle); dead_follows_sense 470 failures and 1420 reset failures, reset_holds_mr 2308 reset failures (logic bench).

## Logic, attempt 5 (issue 11)
Not closed: the RTL stays as at 7bf96de (flow_setup_slack -0.127 ns there, `make flow-report`). Each variant below was built in a scratch copy of the worktree under /tmp (the RTL, and where named the logic bench or the flow's configuration, changed there alone) and measured with `FLOW_CORES=1 make logic flow-report` (routed, the flow's slow corner, 2.0 ns); its paths with OpenSTA on its 6_final.odb, SPEF and ss_n40C_1v60 alone (the recipe of the tool notes, section "Layout, extraction and the flow"); its logic with `make logic-tb`, with the new flops added to the bench's deposited states in that copy. Hold stayed +0.07 to +0.23 ns and routed DRC 0 in every run.
- **A lightly loaded copy of rch** (rch_a, a dfxtp with a synchronous clear on sclk, the same next state as rch) for armed_q's D and the synchroniser's clears (s1, s2n): **-0.068 ns**, hold +0.163, tns -0.18 (was -0.57), 4 endpoints negative: c[4] -0.07 (hit through an or2_0 left unsized, 0.47 ns, an a41oi_1, an a21oi_1; dfxtp_1 setup 0.30 for a falling D), mr -0.07 (rch, dfrtp_1 falling 0.92 ns, through the flow's buf_6 0.30, a nand3b 0.34, an a21boi 0.33), c[3] -0.04, c[2] 0.00. armed_q's path from rch is gone from the list (the sclk-to-gclk_g loss of 0.45 ns remains, but the copy's light load pays for it). `make logic-sta`: -0.076 ns at ss_n40C_1v60 (-0.29 at 7bf96de), +0.152 at ss_100C_1v60. Logic bench 8068 checks, 0 failures, 0 reset failures with rch_a deposited at random as well. One flop more on sclk.
- **mr from the copy** (`~rch_a` in mr's next state): the logic bench gave 48 failures ("mr high while rch is low") after deposited states: mr followed the copy while the port's rch followed rch. Dropped. **An internal rch** (rch_i, a dfxtp read by all the logic; the dfrtp rch, with the same next state from rch_i, drives the port alone): bench 0/0, flow -0.117 ns.
- **The counter as kit cells** named k_* (the flow may size them), on the copy above: per bit a mux2i choosing ~(c - 1)[i] (an xnor2 of c[i] and its borrow, nor2/nor3/and2 of the lower bits) or ~ld[i] (a mux2i of wid and dz ? wid : dly on busy_c), with run = busy_c & ~hit (nor2b): -0.152 ns (busy_c, dfxtp_4 0.84 ns, through the run nor2b_4 rising 0.55 ns into the hit flop -0.15; c[0] through nor2, and2, xnor2, mux2i into c[4] -0.14). The same with ~run from a nand2b (fast rising output): -0.293. With a registered borrow z2 (c[1:0] == 0, a second added flop) feeding c[2..4]'s borrows: -0.144 (hit and the counter's bits now -0.01 to 0.00; mr -0.14, z2's own D -0.13 and rch_a -0.08 through ABC's cells). The same with mr's next state as kit cells (nand3, nand3b, nand2b, mux2i on busy): -0.154; and rch_a without its clear besides: -0.200. Adding rch's, mr's and z2's next states as kit cells too (mux2i on busy): -0.169 (busy_c through a mux2i_1 whose rising output takes 0.59 ns into z2 -0.17; hit through a buf_6 and rch's next state (xnor2, mux2i_1) into rch_a -0.15; pen, dfrtp_1 falling 0.92 plus a buf_6, into armed_q -0.07). z2 as a nor2 of the count's next bits: -0.200. Those mux2i forced to mux2i_2: -0.165; the count's choice as mux2i_4: -0.334. In the runs looked at, the flow sized k_* nor2b and nor2 cells up but left every mux2i_1 as drawn.
- **The registered borrow with the load's zero flag chosen on busy_c** (z2's next state nrun ? (busy_c ? wid[1:0] == 0 : l0[1:0] == 0) : c[1:0] == 1 as two mux2i and a nand2b; mr and rch from ABC; rch_a and z2 the two added flops): -0.072, tns -0.25: z2 -0.07, c[3] -0.06, c[0] -0.05, c[4] -0.04, c[1] -0.03, every one from busy_c (dfxtp_4, 8 loads, 1.02 ns rising clock-to-Q, slew 0.33) through a load-choice mux2i_1 (0.53 to 0.54 ns) and the count's mux2i_1 (0.19 to 0.20) into a falling D (setup 0.30 to 0.31). With rch's and mr's next states as kit cells besides: -0.116. **The same with the five load choices on busy instead of busy_c: -0.062 ns**, hold +0.146, tns -0.16, the best figure of the attempt: rch_a -0.06 (busy, now dfxtp_4 with 9 loads, 1.02 ns, through ABC's inv, a21oi, o21ai, a21oi), c[3] -0.05 (busy through the load mux2i_1 0.52 and the count's mux2i_1 0.20), c[4] -0.03, c[0] and c[2] -0.01, armed_q -0.01 (pen, dfrtp_1 falling 0.92, through a nor3_1 0.42). Bits 0 to 2 on busy and 3, 4 and z2 on busy_c: -0.098. Logic bench 0 failures and 0 reset failures on each (rch_a and z2 deposited too). The fan-out moves between busy and busy_c; with at most two flops added in this stage, no third copy could take it.
- **ABC's counter with the copy, mr as kit cells** (nand3, nand3b, nand2b, mux2i on busy): -0.201 (ABC's mapping of c[3], c[4] moved to -0.20).
- **Written for ABC** as run ? c - 1 : (busy_c ? wid : l0), on the copy: -0.328.
- **The flow's knobs on the copy's RTL**: SETUP_SLACK_MARGIN 0.1: -0.116; 0.2: -0.067; ABC without the zero-drive cells (`-dont_use *_0`, no or2_0): -0.145 (with mr as kit cells: -0.175). None kept: the same RTL ends between -0.145 and -0.067 ns with these settings, as far apart as the RTL changes above.
- **The floor, measured** (routed, ss_n40C_1v60): a dfxtp's clock-to-Q is 0.72 to 0.74 ns at light load, 0.84 to 1.00 ns on busy_c (dfxtp_4, 4 to 8 loads); a dfrtp_1's falling one 0.91 to 0.92 ns (rch, pen), and the flow puts a buf_6 (0.24 to 0.30 ns) after each; a dfxtp_1's setup is 0.30 to 0.32 ns for a falling D and 0.11 to 0.17 for a rising one; a mux2i_1's rising output into two loads 0.45 to 0.59 ns, an xnor2_1 0.22 to 0.24, a nor2b_4's rising output 0.55. So c[4] with its borrow from the lower bits, the toggle and one choice is 0.74 (c[0]) + 0.30 (nor2) + 0.35 (and2) + 0.24 (xnor2) + 0.19 (mux2i) + 0.32 (setup) = 2.14 ns against 2.0 (measured, kit-cell counter), and the load choice through busy_c is a second mux after a loaded flop; only a registered borrow (z2, measured: the counter's bits then met) brings the bits under, and then the control paths (mr, the fan-out of busy or busy_c into the loads, rch into its copy) are 0.01 to 0.17 ns short. The cycle at 2.0 ns has no margin for any three-gate path from a loaded flop; the copy of rch gave most of the gain (-0.127 to -0.068 ns), the best variant 0.006 ns more, and the other changes on top of the copy moved the result by as much as the flow's own settings do.
- Next step, not run: from the -0.062 ns variant (rch_a, z2, the count and its load as kit cells, the load chosen on busy), take the load choice off a flop's clock-to-Q: the five codes' choice is needed only at E0 and at the end of the delay phase, so it could be chosen a step ahead from a flop that no other path reads, which would need a third added flop on sclk (over this stage's two) or one of rch_a, z2 given up. Not run in this attempt: the planted faults, `python3 -m pytest -q tests` and the transistor benches, since no variant was accepted; the sign-off figures of attempt 4 stand for the committed RTL.

## Logic, attempt 6 (issue 16): closed, +0.078 ns
The row flow_setup_slack is met: **+0.078 ns** at ss_n40C_1v60, hold +0.108 ns at the fast corner, routed DRC 0, period 2.0 (`make flow-report` on commit 154dead). The project's own timing of its Yosys netlist closes too (`make logic-sta`: +0.041 ns at ss_n40C_1v60, +0.086 ns at ss_100C_1v60), so holdoff_sta leaves signoff/pending and its test is no longer an expected failure. Each variant below was built in a scratch copy of the work tree under /tmp, its RTL alone changed (and, for its new flops, the logic bench's list of deposited states), and measured with `FLOW_CORES=1 make logic flow-report` (routed, the flow's slow corner), `make logic-bench`, OpenSTA on its 6_final.odb, SPEF and ss_n40C_1v60 alone (the tool notes' recipe), and, where named, `signoff sim signoff/channel.toml energy --corner tt` on its post-CTS netlist. Energy at tt before the attempt (commit f125dba, the same run): 11.874 pJ an event, the logic 9.972 pJ.
- **The step-ahead load choice.** The counter's two choices, which load (the delay code or the width code) and load or count, were two mux2i after busy or busy_c (a loaded flop, 1.02 ns): -0.062 at best in attempt 5. Here the first choice has a select of its own, `uwn`, a flop on gclk_g (so launched ~0.45 ns before the step clock's flops) that no other path reads: its next state is ~(busy | s1 | dz), so it is 0 at the edge before E0 (E0's load is dly, or wid when dly = 0) and 1 from E0 until the edge after the hold-off's end, before any next E0. The second choice, ld = ~busy_c | hit, is one nand2 of busy_c and hit stored inverted (hitn), two flops. The counter is loaded with the code less 2 (false-path logic on the codes), so the terminal count is 0, and the borrow into bits 3 and 4 is a registered flag z3n (c[2:0] != 0): the terminal test is one nor3 from z3n, c[3], c[4], and no bit has more than two cells before its load-or-count mux2i. Flops added on every-cycle clocks: uwn (gclk_g) and z3n (sclk); busy_c stays (now the step logic's copy of busy). Two of the three that the issue allows.
- **A1, the plan written as plain RTL** (ABC maps it; armed_q from busy_c): **-0.024 ns**. Yosys merged busy and busy_c (one next state), so one flop drove all. The logic bench gave 36 failures: a deposited busy = 1, busy_c = 0 set armed_q (then read from busy_c) and the gate closed on a running hold-off with mr high. Its energy run did not end: ngspice had not finished the 350 ns deck after signoff's 10-minute limit (the cause was not looked into; no later variant showed it).
- **A2, the counter, its two selects and flags as instantiated kit cells** (k_*: the flow may size them), one busy: **-0.156 ns**. The counter's bits were +0.04 to +0.26; the misses were busy (11 loads, two buf_6 in series) into the flops on gclk_g: s2n -0.16, armed_q -0.04, uwn -0.02, and s1 -0.07, mr -0.04. Logic bench 0 failures; energy 11.885 pJ (logic 9.978).
- **A3, a copy of busy for the flops on gclk_g with the same next state**: Yosys merged the copy again (its `keep` keeps a flop, not two alike): -0.156 as A2, and 36 bench failures (armed_q from the copy, as A1).
- **A4, busy the state and busy_c its copy**: busy (read by the row, armed_q, s1, s2n, uwn) has a synchronous clear, busy_c (no reset: it follows busy from the next step edge, so Yosys keeps both) is read by the step logic (rch, pen, mr, start, ld): **+0.035 ns**, but 9 bench failures: a deposited busy_c = 1, busy = 0 with hit set raised rch and mr for one step while armed_q (from busy and pen) rose, and the gate closed with mr high, the recharge switch on and no clock to end it.
- **A5, armed_q from busy, busy_c and pen** (rch left out: it is set only with busy_c): bench 0 failures, energy 11.819 pJ (logic 9.901), but **-0.074 ns**: the reset release (rsync2 through u_rst_buf and a buf_6 into busy's synchronous clear) and mr (ABC's four cells after s1) came out worst.
- **A6, the synchronous clears of busy, s1 and s2n from rsync2 itself** (u_rst_buf keeps the asynchronous clears) and mr's next state as kit cells (nand4b, nor2, nand2 into an a21boi): the clock paths all +0.05 ns or more, but the codes' path bound (one period, the SDC's max_delay) missed by 0.018 ns: dly through the subtraction, the dly = 0 choice of the width code, the flags, and both mux2i. Energy 12.156 pJ (logic 10.238).
- **A7, dz in uwn's next state** (uwn = 0 chooses the width code when dly = 0, so the codes' logic is a plain subtraction and two compares; a dly change between 0 and another value in the clock before E0 tears, bounded as any torn sample): **+0.067 ns**, bench 0 failures.
- **A8, rch's and pen's next states as kit cells**: -0.029 ns (pen, a dfrtp_1 that the flow did not upsize, took one more load: u_cg_step's GATE -0.03, mr +0.01). Dropped.
- **A9, rch's next state alone as kit cells** (xnor2, nand2, nand2, sharing mr's nand4b): **+0.078 ns**, hold +0.108 ns, DRC 0, TNS 0; logic bench 8068 checks, 0 failures, 0 reset failures (the bench's armed_q deposits left as before, ~(busy | rch | pen): it passes without also leaving out busy_c); energy 12.001 pJ at tt (logic 10.082, +0.11 pJ against the attempt's start; the allowance was +1.0). **Committed** (154dead).
- **OpenSTA's paths on the committed block** (6_final.odb, its SPEF, ss_n40C_1v60 alone, clocks propagated; latencies: gclk_g 0.405 ns, sclk and gclk 0.868): armed_q +0.078 (busy_c, dfxtp_2 falling 0.719 ns, through the flow's buf_6 0.252 and a nor3_2 rising 0.335; setup 0.152 at gclk_g); pen +0.087 (busy_c, buf_6, nand3b_1 0.408, o22ai_2 0.381); u_cg_step's GATE +0.088 (pen, dfrtp_1 rising 0.912, u_stp 0.227; GATE setup 0.309); rch +0.099 (rch, dfrtp_1 0.872, buf_6 0.287, xnor2 0.234, nand2, nand2); uwn +0.104 (s1, dfxtp_1 0.681, one a311oi_1 0.546); c[1] +0.111 (hitn, dfxtp_1 0.859, k_ld nand2 0.195, the flow's buf_12 into the seven choices 0.312, k_c1 mux2i 0.204). The codes' path bound: +0.34 ns at its worst (hitn's D). TNS 0. 121 cells, 1160 um2 in Yosys's count of the post-CTS netlist.
- **Not built**: the half-rate upper bits (a second step gate passing every other step edge): a load can come at any step edge, and at dly = 1 two loads come on consecutive edges (E0 and the end of the delay phase), so the upper bits' paths after a load stay one step long unless the SDC is told otherwise, which the design could not guarantee; and the LFSR count loaded with the codes' images, whose image tables would sit on the codes' path bound, which A6 missed with a subtraction alone. Neither was measured.
- **A failed energy calibration**: a flop added on sclk with no reader (to price one flop) was removed by the flow, so the run measured nothing (logic 9.974 pJ); the variants' own energy runs stand in.

## Model table on attempt 6's logic (issue 16, design review V5)
- **modelagree missed by a whole clock at ss_hot** on the table first remade for attempt 6 (modelchar at five corners, then `signoff sim signoff/channel.toml modelagree --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0 -j 5`): 2.000 ns at ss_hot (the two "boundary + 100 ps" events, fine and coarse: the transistors caught the onset at phase 0.200 ns on the earlier edge, the model on the later), 0.079 ns at ss_cold, 0.027 ns or less elsewhere. The table's ss_hot capture offset had moved from 0.891 to 0.999 ns and its detect delay from 0.724 to 0.772 ns, with the core unchanged. Read from the characterisation's first run (raw file of run00 at ss_hot, ff_hot and tt): the quench loop came up set at power-up, and its hold-off after reset put `mr` at 25.4 to 28.0 ns, so the sweep's first photon at 30 ns came 1.5 to 4.6 ns after that re-arm. Whether the loop comes up set depends on the whole netlist's operating point, which attempt 6 changed.
- **First fix, not enough**: the sweep's first photon at 40 ns and modelagree's fine events from 40 ns, coarse from 120 ns (commit 610145f). modelagree then gave 1.990 ns at ff_hot (the coarse "boundary + 100 ps" event), 0.084 ns at ss_cold, 0.030 ns or less elsewhere: ff_hot's boundary, taken 14.6 ns after the power-up hold-off, lay at onset phase 0.241 ns, 0.1 ns before that of the events that follow an event of the channel's own.
- **The boundary against the time since the last recharge**, measured in a scratch copy (modelchar's sweep after a conditioning photon at 40 ns, fine d4w1, whose `mr` comes at ~51 ns; the sweep photon 11, 25, 60 and 120 ns after that `mr`; ss_hot and ff_hot): onset phase of the boundary 0.190, 0.241, 0.209, 0.189 ns at ss_hot, and 0.335, 0.344, 0.343, 0.303 ns at ff_hot: within 0.05 ns after any of the channel's own events, but 0.1 ns earlier 1.5 ns after a power-up hold-off at ss_hot (0.100) and 14.6 ns after one at ff_hot (0.241). Not looked into further: what in the power-up hold-off (the SPAD latched from t = 0 and the anode held high until it) leaves the trigger or the anode different.
- **Second fix, not enough**: both decks put a conditioning photon (fine d4w1, at 40 ns) before the events they time, so every timed event follows one of the channel's own events; the characterisation swept from 68 ns (17 ns after the conditioning `mr`) and modelagree compared fine events from 62 ns and coarse ones from 140 ns, not the conditioning one. modelagree then gave 1.972 ns at tt (the coarse "boundary + 100 ps" event at onset phase 0.278 ns caught on the earlier edge), 0.103 ns at ss_cold, 0.030 ns or less elsewhere. tt's boundary after 17 ns was at phase 0.178 ns; measured after 25 and 60 ns it is 0.248 ns (scratch copy, as above), and after a coarse event (23 to 25 ns after its `mr`) later than 0.278 ns.
- **Fix**: the characterisation's sweep 60 ns after the conditioning `mr` (T_PHOTON = 111 ns in model/characterise.py), a history inside each measured range and nearer the spacing of the rate row's photons at 3 Mc/s (333 ns on average) than 11 to 25 ns; modelagree as in the second fix. The table remade with it (`signoff sim signoff/channel.toml modelchar --corner tt,ss_cold,ss_hot,ff_hot,sf_cold -j 5`, modelcharcosim at tt, `model.characterise collect`; boundaries at onset phase 0.248, 0.162, 0.209, 0.343 and 0.264 ns at tt, ss_cold, ss_hot, ff_hot and sf_cold), then `signoff sim signoff/channel.toml modelagree --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0 -j 5`: **0.071 ns** at worst (ss_cold; 0.054 at sf_cold, 0.023 or less elsewhere), and modelrate at tt 0.548 %. The model's capture boundary is one figure a corner: the boundary's own spread with history (up to 0.07 ns measured, more after a power-up hold-off) takes most of modelagree's 0.1 ns either side of it, so a later logic or core change may move a corner across it again; the next step would be a boundary that depends on the time since the last recharge, in the table and the model.

## Core port hold (issue 12, part 2)
- **hold -> anode at VDD - 0.1 V is not "well under 1 ns"** (the issue's block expectation): blockhold gives 1.26 ns at tt, 1.01 ns at ff_hot, 1.80 ns at ss_cold (`signoff sim signoff/channel.toml blockhold --corner tt,ff_hot,ss_cold --samples 0 -j 1`; 250 fF from 0 V, sense low). hold -> pg is only 0.04 to 0.05 ns: the time is MQ's, whose 4 um (L=0.18) were sized to take the anode from 1.0 to 1.2 V in 0.3 ns against the keeper and to leak little at ff_hot, and whose pull slows to a linear-region tail over the last few tenths of a volt. Not fixed here: the channel's figure (off at VDD/2 -> anode at VDD - 0.1 V within 3 clocks + 3 ns) leaves room for it; a wider MQ would shorten it at the cost of the anode's load, pg's load and MQ's off-leakage against the keeper.
- **Held-off static current is not "well under 0.1 uA" in total at ff_hot**: sense, quench and recharge held off (hold high, mr low, anode at VDD through MQ) draw 334 nA at ff_hot (1.6 nA at tt, 0.05 nA at ss_cold), but the same blocks armed draw 403 nA at ff_hot (1.7 nA at tt): the core's leakage at ff_hot is the gates' and the sense trigger's, and holding off takes 69 nA off it, none added. The figure judged against the channel's budget (armed idle + 0.5 uA) is the difference.
- **Layout**: the first drawing failed LVS twice: the inverter's hold pad was offset 0.265 um from its gate, so its poly did not touch it (now 0.21: the pad's poly abuts the line), and MK6's strip was extended leftwards from the wrong origin, which shortened MK6's gate to the keeper's first contact (the strip now starts l_kh + 0.29 um left of the others, so MK6's gate is where it was). Then Magic's licon.9 + psdm.5a: the keeper switch's gate contact 0.195 um from the p-tap strip below it (0.235 needed): the tap strip moved 0.05 um down.

## Model of the force-off input (issue 12, part 4)
- **The model ran with `off` floating** once the logic had the port (9e2dca1): model/channel.sv's instance named neither `off` nor `hold`, Icarus left `off` at z, the gate's term sense ^ off was x and no event ran (tests/test_model.py: test_single_event_dead_time counted 0). Fix: the instance drives `off` (from `o` lines, 0 by default) and reads `hold`.
- **An `o` line with level x was taken**: Icarus's `%d` reads x and z, and `level != 0 && level != 1` is x, not true. Fix: `!==`; tests/test_model.py feeds `o 5.0 x`.
- **Found by the model in the logic of 9129fbb, not fixed here** (the hand table of tests/cases/model_params.csv, clock edges at odd ns; the runs by hand through model/run.py). The main gate sees `off` only as sense ^ off, which is 0 whenever sense and `off` are both high, whether or not the logic has acted on either; the channel's architecture (section "Force-off input `off` (stage 5)") asks for `off` unlike its synchronised copy.
  - An avalanche whose sense is high when `off` rises, before its E0 (photon at 57.0 or 59.3 ns, `off` rising at 60.3), or whose sense rises after `off` but before G1 (`off` at 60.0, photon at 60.3: counted, its onset inside the held stretch): the gate shuts, o1 and hold are never set, the row stays high (sense & armed_q & ~o1) through the whole held stretch, and the event's hold-off runs only once `off` falls (dead time ~55 ns, no off-recharge).
  - An avalanche between G1 (o1 set) and G2 (`off` at 60.0, photon at 61.2): hold rises only once `off` has fallen; the avalanche is masked and lost, and the off-recharge's mr comes one clock later than usual (105 ns for a fall at 100).
  - An `off` pulse that falls between G1 and G2 (`off` 60.0 to 62.5 ns): o1 stays set, hold does not rise and the gate shuts: the SPAD is live with the row masked until the next avalanche (photon at 90.2 ns) restarts the clock; that avalanche is masked and lost, and an off-recharge follows (mr at 95 ns).
  - In `make countrate`'s gated case (tt, 300 ns windows between 300 ns held): the held stretches in which hold never rose are 23 of 50,000 at 0.1 Mc/s and 165 of 2,000 at 50 Mc/s, and 0 to 12 events a point were counted with their onset in a held stretch (build/countrate/countrate_gated.csv, columns unheld and outside).

## Force-off benches (issue 12, part 3)
- **offgate's first window was lost to the power-up hold-off.** The first deck released reset at 10 ns with `off` low and raised `off` at 26 ns; the anode comes up at VDD in the operating point (the quench loop's latch), so the released channel ran one hold-off first and re-armed only at 28.1 ns (tt), inside that window: meas/offgate.py refused the run (`off` high at the first re-arm). Fix: the deck holds `off` high from the start and releases reset at 6 ns with it (reset wins: held, no event), so the first re-arm is an off-recharge (its fall is one of the eight phases), and the run is 60 ns shorter (186 ns).
- **offgate cost more than its budget.** At 246 ns the first deck took 4.6 core-minutes at tt (about 1.1 core-s per simulated ns, against the 0.5 assumed); the 186 ns deck takes 3.2 at tt and 2.1 at ss_cold (signoff sim -j 1 on this machine). Not fixed: eight falls at eight phases need windows of at least 9.25 ns (the quench limit and a margin) and gaps of 9.0 ns (the re-arm limit and a margin), ~146 ns with the event case and the final photon. The cost is stated in the README's table.
- **heldoff's first deck compared an unsettled idle current.** It averaged the armed current over 45-105 ns (armed at ~28 ns after a power-up hold-off) and the held one over 135-195 ns: held - idle -0.19 uA at tt, -0.36 uA at ff_hot. A 300 ns run at tt with `off` rising at 200 ns showed the armed current settling for some 90 ns after a recharge (3.88 uA over 50-70 ns, 3.33 over 90-110, 3.29 over 170-190) and the held one for some 60 ns after `off` (3.68, 3.51, 3.45 uA over 210-230, 230-250, 270-290): the idle figure read ~0.37 uA high. Fix: reset released with `off` high (no power-up hold-off), `off` falling at 10 ns (the off-recharge arms the channel), idle over 100-160 ns, `off` rising at 161 ns, held over 215-275 ns (275 ns a run).
- **offtrain: a photon sensed near an `off` rise stops the main gate** (logic through d_cosim; the same scenes at all five corners). When `sense` rises on its own (a photon) within about a clock of `off` rising and before the event's E0, the gate's asynchronous term sense ^ off falls back to 0 while s2n, armed_q and ofln are 1, so the nand4's enable falls and gclk_g stops before the edges that set o1 (G1) or hold (G2), or E0, have come. Then, for the whole window: hold stays low (the anode is held at VDD by the quench loop through `sense`, with the keeper still on, which the held-off budget of design review T5 assumed off), and either o1 is still 0, so the row (sense & armed_q & ~o1 ...) stays high and the event stays frozen in the synchroniser until `off` falls (then it runs its hold-off and is counted once: the 300 ns window with a photon 1 ns after `off` rose gave a 308 ns row pulse at tt), or o1 was set at G1 first and the avalanche is not counted. Seen as: offtrain_unheld_windows 10 of 45 windows at every corner (every scene with `off` rising from 1 ns before to 3 ns after a photon, and one window with an inside photon 1.5 ns after the rise); offtrain_long_rows 7 (6 at ss_cold); offtrain_counted_missed 1 at every corner (an avalanche 18 ps before `off` at VDD/2: its `sense` rose after G1, so the architecture's rule, "counted avalanches whose onset lies in [armed, `off` rise] = all of them", is missed by the logic's own, "a photon sensed before G1 is still counted"). On the flow's netlist (a scratch copy of the offgate deck at tt, not committed: reset released with `off` high, `off` falling at 16 ns, a photon at 30.0 ns, `off` rising at 31.0 ns and falling at 60.0 ns) the same case counts twice: the row pulses 31.09-32.16 ns (1.07 ns, a count) before o1 masks it, hold stays low through the window, and when `off` falls the frozen event runs (row 62.03-72.12 ns, a second count of the one avalanche; hold 63.69-75.64 ns; mr 75.73-77.68 ns), so that fall re-arms 17.85 ns after `off` (limit 8.5). No lock-up: the gate reopens on the fall (sense ^ off = 1). The first generator raised `off` in its sixteen falling-edge scenes 0.5 to 2.9 ns after their photon, and every one of them froze so (26 windows unheld, 22 to 23 long rows): those scenes now raise it 4.5 to 7.5 ns after, so that they test a held event's hold-off and recharge, which pass. offgate's `off` rise in an event comes 5 ns after its photon, after E0, and is not affected. Not fixed here (rtl/ is not this branch's): reported to the lead; the rows stay at max 0 and are listed in signoff/pending.
- **Closed on the final logic**: the photon-at-`off`-rise stop above was the logic of 9129fbb (gate term sense ^ off). On the logic where the held-off mask chooses the term (section "Logic, force-off"), offtrain, with the rises 0.5 to 3.5 ns after a photon restored, and offgate give 0 missed, outside, long rows and unheld windows at all five corners (the CI run of 9848282).

## Logic, force-off (issue 12, part 1)
Each cut run through `make logic-bench` and `make flow-report` (ss_n40C_1v60 setup slack) in this work folder or a scratch copy, and read with OpenSTA on the routed block (the recipe of "Logic, attempt 6").
- **`off ^ hm` into the gate's nand4 through an xor2** (the first cut, with the mask hm on gclk_g): -0.41 ns, hm's xor2 alone 0.53 ns. The architecture's V1 allows no cell before the gate's nand on a timed input.
- **sense ^ off as the whole asynchronous term** (no timed term: held, MQ holds sense high with `off`), with a flop ofln on gclk_g holding the gate through the off-recharge: +0.0005 ns at first, then -0.02 to -0.33 ns as ofall and hold's next states added loads to busy_c and busy. Its flaw was functional, found by the model (section "Model of the force-off input") and by offtrain ("Force-off benches"): an avalanche and `off` rising within about a clock of each other make sense ^ off 0 with the gate shut before any gated edge, so the channel stops with the row high and hold low for the whole held stretch. Fix: the held-off mask chooses the term, sense | off when not held, ~off when held, so a change of either opens the gate.
- **The mask through a mux2i's select** (u_quiet, select hm): 0.48 ns in the mux at ss_n40C_1v60, -0.34 ns. Then a dfxbp's Q and Q_N, one nand2 each into the nand4: -0.02 ns (dfxbp_1, Q_N 0.91 ns) and -0.11 ns (dfxbp_2). Kept: two dfxtp_1 on gclk_g, hm and hmn, one nand2 each.
- **hm's next state from the oclk flops into a gclk_g flop** (o1 | hm & hold, an a21o): -0.13 to -0.23 ns, the 0.48 ns skew of oclk against gclk_g plus two cells. Fix: hmc on oclk takes that next state, and hm and hmn take hmc one gated edge later (a flop each, no cell: +0.47 ns on that path). The gate then closes one edge later after `off` rises, and hmc, not hm, masks s1 and the row.
- **o1 in s1's and the row's mask** (so that an avalanche after G1 is not counted): an `off` pulse ending before G2 left o1 set with the gate shut, so the channel counted nothing until `off` rose again (found by the model). Fix: the mask is hmc alone; an avalanche sensed before G2 is counted, and a pulse that ends before G2 is ignored.
- **The row dipped** when an avalanche came just before `off`: o1 (then in the row's mask) cut sense's term at G1 before busy rose at E0 (the logic bench's "off 0.10 ns into an event": two row pulses). Fix: dead = busy | s1 | (sense & armed_q & ~hmc).
- **An E0 with dly = 0 recharged the held SPAD** (its mr term, k_m1, did not see hold) when the avalanche came between G1 and G2: the logic bench's new check "mr never rises while held" failed twice on a copy without the fix. Fix: mr's E0 term is its own nand4b (k_m7) with dz & hqn; rch keeps k_m1, so the event's timing is unchanged.
- **bz took busy**, one more load on the hold-off state's busiest flop (-0.11 ns at s2n through busy's buffer): bz takes ~armed_q instead, two gated edges after busy; the off-recharge after an event whose mr was withheld comes three gated edges after it.
- **The hold-off state's next states as kit cells** (and3b, a32o, a21o): -0.04 to -0.11 ns (a32o_1 0.49 ns); the RTL's expressions are kept, as in attempt 6. uwn's next state as one nor3 and hold's copy stored inverted (hqn, for k_m3's a31oi and ofall's nor3) were kept: -0.006 ns with them at placement density 0.55.
- **The flow's placement density**: on the final RTL 0.55 gave +0.004 ns, 0.60 -0.004, 0.65 +0.057, 0.70 +0.064, 0.75 +0.031, 0.80 +0.023, and 0.70 with SETUP_SLACK_MARGIN 0.1 +0.009. Kept: 0.70, **+0.064 ns** (attempt 6 had +0.078 ns at 0.55 on the logic without `off`: less margin than before, written down here and in the README).
- **Transistor decks slower**: the force-off logic adds 28 kit cells to the flow's netlist after clock-tree synthesis (149 against 121), two flops on gclk_g and one clock gate's pin that see every gated edge. deadfine at tt took 538 core-s on an intermediate netlist of this logic against 404 on attempt 6's (x1.33, both measured here on a loaded machine with `signoff sim ... deadfine --corner tt --samples 0 -j 1`).

## Model table on the force-off logic (issue 12, design review V5)
- **modelagree missed by a whole clock at ss_hot** (1.998 ns, the coarse d4w1 event 100 ps before the capture boundary, on the table remade on this logic; the other four corners 0.008 to 0.057 ns): the gated case had moved the coarse events from 140 to 174 ns, so the first came 7.5 ns after the gated event's re-arm, against 18 ns after the last fine event before; the capture boundary's dependence on the time since the last recharge (section "Model table on attempt 6's logic") moved it by more than the 0.1 ns either side that modelagree takes. Fix: COARSE_AT 186 ns, 18 ns after the gated event's latest re-arm, as before the gated case (12 ns more transistor run at each corner).
- **The model stopped its clock with the logic's gate open** (make countrate's gated case at 30 and 50 Mc/s: 3 of 2000 held stretches without an off-recharge): it stopped the bench clock on sense == off after eight quiet edges, a rule made for the first cut's gate term sense ^ off. An avalanche and `off` rising within the half clock before the stop (photon onset 0.76 ns before `off`) met it with sense and `off` both high, while the logic's term was sense | off, open; the event then ran only when `off` fell, 300 ns later. Fix: the model stops the clock only while the logic's own gate enable (rtl/holdoff.sv's gate_en) is low, and restarts it when that rises, which changes nothing the logic sees. Found by reading the model's events for the missing off-recharges and reproduced with one photon at 299.236 ns and `off` at 300 ns.

## Quench and recharge switches for 1 pF junctions (stage 6)
The channel's architecture, section "SPADs of the Delft thesis's kind, and the row driver drawn (stage 6)"; figures from `signoff sim -j 2 signoff/channel.toml blockloop|blockquench|blockrecharge|blockhold --corner tt,ss_cold,ss_hot,ff_hot,sf_cold` (`--at cj=1e-12`), 2026-12-24.
- **The 250 fF switches at cj 1 pF**: with the `hr` stand-in (today's sense tripping at 0.52 V) quench took 3.41 ns at ss_cold and 3.15 ns at ss_hot (limit 3), recharge 1.87 ns at ss_hot (limit 2, one 2 ns clock of `mr`). Fix: MQ 4 -> 16 um, MR 4 -> 12 um, their drivers scaled with their gates (cells/quench.spice, cells/recharge.spice): 2.42 and 0.89 ns at the worst corners.
- **MQ at L=0.18 and 16 um leaked 11 nA at ff_hot**: keeper ratio 14.7 (13.1 at the worst of 30 samples; bar 10). Fix: L=0.2, 0.59 nA (ratio 273) for 0.04-0.08 ns more quench at 1 pF; the keeper is unchanged.
- **The widened pull-ups leaked at L=0.15**: blockhold's armed blocks drew 717 nA at ff_hot (403 nA with the 250 fF sizes), mostly the 4 um sense-buffer p (s2 low while armed) and the 8 um ng driver p (ng low); held off, the 6 um p of en on pg (pg low) drew 365 nA (334 before). Fix: those three at L=0.2: 163 nA armed, 96 nA held, for +0.06 ns on mr -> ng at ss_cold (0.335 ns, budget 0.6).
- **The loop deck's own V_TH+ measure was wrong**: a DC sweep up of a second, reference sense (to set the `hr` stand-in's offset in the deck) read 0.58 V at ss_hot (blocksense's 1 us ramps: 0.732 V), and 0.457 V at tt when `mr` started high; under signoff's ngspice compatibility mode the sweep restarted points with gmin stepping and the trigger took its high branch inside the hysteresis band. A `.if` on the mode parameter broke the kit's model parameters. Fix: the offset from a table of blocksense's V_TH+ per corner (told by vdd and the temperature in a B-source), one source for both modes.

## Core redraw for stage 6 (layout/core.py)
The core redrawn for the port `hr`, the sense block's second threshold and the switches sized for 1 pF (MQ eight fingers, MR six, their drivers larger). Each found by `signoff run signoff/core.toml --only drc,lvs` on the first drawing, and fixed in the script; the next run passed both:
- **poly.2, and LVS "port ng lacks 1 nfet_01v8 gate, 1 pfet_01v8 gate", "port hr lacks 2 pfet_01v8 gate"**: three gate pads set 0.22 um beside their gate line, so their poly stopped 0.01 um short of it (the NOR's ng pad in the 0.29 um gap between ng's two lines, the OAI21's s2 pad, the mhs/mhh hr pad). Fix: the ng pad's poly bridges both lines; the others sit PAD_OFF (0.17 um) from the line's centre, their poly over it.
- **LVS "the ports mr and ng are shorted"**: the poly bar joining the NOR's two outer mr fingers under the N strip ran 0.12 um below the diffusion, where the inner ng fingers' end caps reach (the same in the NAND, mr under pg). Fix: outer pairs are joined 0.21 um below the inner gates' end caps, the outer gates drawn down to the bar.
- **li.3**: non-flat gate pads at L5 (the OAI21's en, mpd's nm) came 0.165 um from the contact li of the 2 um P strips above them, which reach lower than the old 1 and 1.5 um strips'. Fix: flat pads (li left and right); mpd's nm pad then moved 0.05 um left, clear of ng's li across the channel.
- **li.3 and m1.2 in the NAND**: pg's pad at L4 on its first line was 0.15 um from nm's li drop to L5 and its met1 landing 0.11 um from nm's. Fix: the pad stands between pg's two lines, its poly bridging them, away from the nm drops.
- **m1.6**: x's met1 at L2 was started at mph's drain pad, so the mcons on mp2's drain and mpr's drain were left as lone landings. Fix: x's L2 track runs from the sense input's x contact to mu1's drain.

## Second sense threshold `hr` (stage 6)
cells/sense.spice gets the port `hr` (the channel's architecture, section "SPADs of the Delft thesis's kind, and the row driver drawn (stage 6)"; design review T3). Each failure below was met in scratch decks at the five corners (the DC sweep or the slow ramp of blocksense's runs), or in `signoff sim signoff/channel.toml blocksense`:
- **One PMOS diode over one NMOS diode as the hr bias** (a mirror into x's pull-up): both sat in moderate inversion, 20-34 nA at ss_cold to 450-620 nA at ff_hot, so V_TH+ stayed at 0.50-0.51 V at ss_cold and the static current with hr high passed 0.6 uA at ff_hot. Fix: two NMOS diodes under the PMOS diode: each of the three sits in weak inversion, 0.11 nA at ss_cold to 62 nA at ff_hot, which follows mn1's current at a fixed gate voltage (V_TH+ 0.36-0.43 V at the five corners).
- **A mirror ratio by width** (diode 2 um, legs 0.42 um, both L=8) gave legs carrying more than the diode: the 0.42 um devices are another bin (narrow-width threshold). Fix: every mirror device 0.42 um wide, the ratio by count (mu2 two fingers).
- **pfet_01v8 at L=20 um stops the run at ss** ("Fatal: Pclm is not positive", BSIM parameter check, L 8-20 um bin). Fix: L=4 for the mirror.
- **The hr pull-up into the headed node of the hr-low pull-ups gave no hysteresis**: with mph's and the stack's sources on one node, the current that mph stopped when sense rose still reached x through mp1 and mp2 (anode ~0.4 V, both on). Fix: mph gets its own node vh and header (mhh); mu2 feeds vh, so it reaches x only through mph; mu1 feeds x directly (V_TH- with hr high).
- **A sense-gated switch on x for the hr leg lengthened the hr-low delay by 18 ps** (its source node hung on x while sense is low; 0.285 ns at ss_hot against 0.262 before): with the headers and mu1 it came to 0.292 ns at ss_hot, 8 ps under the budget. Fix: the vh arrangement above (no switch): 0.269 ns at ss_hot, 0.270 at ss_cold, 0.292 at the worst of 30 samples at ss_cold.
- **vth_minus_hr read on the up-ramp in 2 of 30 samples at ff_hot** (hysteresis_hr -0.7 and -0.3 mV; `signoff sim signoff/channel.toml blocksense --corner ff_hot --samples 30`): sense crossed VDD/2 downwards just after its rise on the 4 ms ramp, and `fall=1` took that crossing. The same decks rerun by hand gave no such crossing (V_TH- 0.378 and 0.374 V) and a V_TH+ up to 10 mV apart: near the trip x's net current is a few nA, and the run is not repeatable to that level. Fix in part: vth_minus_hr is read on the down-ramp only (td = the ramp's length; 0.348-0.381 V over the 30 samples), and sense_glitch_hr (1 for a fall on the up-ramp) shows such a crossing. Still open: the rerun under signoff flags the same two samples (6 and 11: sense falls back some 2 us after its rise, anode 0.422 and 0.408 V, then rises again), so under signoff's own run it repeats; whether the trip's regeneration at ff_hot is that weak (mu2's 100 nA cut by mph against mhh's ~20 nA of leakage into vh) or the run is numerical was not settled.
- **The Delft stand-in's latch flag ran away on the 4 ms ramp**: a 1 mA source with no limit charged the flag's 10 fF to megavolts once the anode, left floating after the cut, drifted back below the cut level (14 Newton iterations a point, 50 s a run); a hard stop at 1 V instead made ngspice step at the edge for over 10 minutes. Fix: the flag charges by 0.1*(1 - v) A into 1 pF (10 ps to 1 V, held there): 22 s a run.
- **Open, not fixed: with hr high the Delft SPAD is sensed slowly at the slow corners.** The stand-in (rbrk 5.65 kohm, 200 fF) stops itself 0.89 ns after its start at an anode of 0.638 V; sense then takes 17 ns at ss_cold (11.9-36 ns over 30 samples), 4.5 ns at tt, 3.7 ns at ss_hot and sf_cold, 1.8 ns at ff_hot. Cause: at 0.63 V mn1 gives only ~0.4 uA at ss_cold, against some 9 fF on x (mp3's and mpo's gates, mn1's drain). No pull-up size buys it; a faster sense in that mode needs more input current at 0.63 V (a wider or lower-threshold input device, which the anode's budget and the project's device set rule out here) or a smaller node x.
- **Attempt 2, not kept: a PMOS differential pair in hr mode** (the brief's topology: mp1/mp2 as one half, a matched stack mp1r/mp2r with its gate at vref as the other, into an NMOS mirror mnd/mnm whose output sinks from x; a tail mt from VDD into vp with its gate at vref; vref = VDD/4 from four identical diode-connected PMOS, each with its source on its own body, cut by an NMOS foot and pulled to VDD by a PMOS, both gated by hr; attempt 1's bias, mu1 and mu2 dropped). Tried in scratch decks only (operating points, a DC sweep of the anode, and the Delft stand-in of blocksense's run 6, at the five corners with the blocksense model headers; not under `signoff sim`). The cell stays at attempt 1. Three failures, none fixed in the session's 60 minutes:
  - **vref off VDD/4 at ss_cold**: diodes of W=0.42-1 um at L=0.5-1 carried fA to pA at ss_cold (VDD/4 = 0.405 V is well below the PMOS threshold at -20 C), and leakage set vref at 0.49-0.51 V. W=1 at L=0.15 gives VDD/4 within 1 mV at every corner (0.26 nA at ss_cold, 1.2 uA at ff_hot); W=4 passed 2.8 uA at ff_hot.
  - **The tail has no headroom at ss_cold, so the Delft SPAD is not sensed at all there** (no sense within 8 ns of the avalanche, tail W=0.42 L=0.5): with the pair switched (anode 0.638 V, vref 0.405 V) the reference stack, its body at VDD, needs a source-gate voltage of 1.14 V for 0.83 uA, so vp sits at 1.545 V and the tail has 75 mV across it (0.85 uA, deep triode); the mirror's 3:1 output then takes longer than 8 ns to pull x down. At tt sense came 0.96 ns after the stand-in stopped itself, 1.22 ns at ss_hot, 0.04 ns at ff_hot. The pair's bodies on vp (both stacks; with hr low vp is VDD through mhs) barely helped: vp 1.535 V, tail 0.93 uA at ss_cold (operating point, anode 0.638 V); the stack's own threshold at -20 C is the cause. Not tried: a wider or shorter reference stack (it unmatches the anode stack), a lower vref.
  - **x's high level is clamped near vp, and the output inverter draws a crowbar current at VDD 1.98 V**: with the anode low the anode stack links x to vp, and vp settles where the reference side carries the tail's share that the mirror sinks (vp = vref + its source-gate voltage, 1.4-1.6 V), so x stays 0.35-0.55 V under VDD; mpo then conducts: 16-29 uA from VDD at ff_hot with the anode at 0 V (tail 5-10 uA, divider 1.2-2.8 uA), over the hr-mode allowance of 10 uA. A weaker reference stack (W=0.42, L=1.12) lifted x by 0.1 V only and moved V_TH+ to 0.52-0.54 V. No pull-up on x can lift it (it feeds vp through the anode stack too); the clamp is the topology's.
  - Also seen: the pair's source vp kicks vref through the reference stack's gate, by 25-55 mV on the Delft stand-in's rise (vref has nA to uA behind it); and the DC sweeps showed no hysteresis (V_TH+ = V_TH-: 0.34-0.47 V over the corners with the 3:1 mirror).

## Channel rows on the stage 6 core (issue 13)
- **min_fine_dead_time missed by 45 ps** (deadmin at tt, the row driver of stage 5: 8.045 ns against the specification's 8; 7.79 ns on the stage 5 core): the row falls last in the re-arm (0.4 ns after ng), and the worst of the eight phases, 250 ps apart, now lies just past the capture boundary (the heavier anode, 36.7 against 26.0 fF, and the trigger's hr headers move detection by some tens of ps). The sampled worst phase is within 250 ps below the true worst, so the 7.79 ns before may have sat below a true worst near 8 ns. Fix: the row driver skewed for its falling edge (input p 2 -> 3 um, output n 5 -> 8 um; cells/rowdrv.spice): 7.991 ns, met by 9 ps, less margin than the 0.21 ns before (signoff sim signoff/channel.toml deadmin --corner tt; blockrowdrv at five corners for the driver's own budget).
- **photon_under_mr_hr at 5.65 kohm not measured**: with hr high a photon under MR on the Delft thesis's SPAD stops itself near 0.64 V once mr falls, and the first hr cut does not trip there within the run (17 ns at ss_cold in its block bench); the deck finds no quench and the row fails as "not measured". Open, with the hr rows (signoff/pending).

## Model table on the stage 6 core (issue 13, design review V5)
- **modelagree missed by a whole clock at tt and ss_hot** (1.999 and 2.000 ns, the fine d4w1 boundary-100ps event: a whole clock later on transistors; the other events within 0.07 ns) on the table remade on the stage 6 core (`make model-params`' steps at commit 10dbbbb): that event came 11 ns after the conditioning event's `mr`, where the table is taken 60 ns after one (model/characterise.py, T_PHOTON), and on the stage 6 core the capture boundary at 11 ns lay more than modelagree's 0.1 ns later than at 60 ns. Fix: every fine event 23 ns after the last `mr` (FINE_AT 62 -> 74 ns, FINE_EVERY 22 -> 34 ns; the gated and coarse events 36 ns later), as the coarse events were moved in stage 5: 60 ns more transistor run at each corner in all. A first try at 73 and 33 ns put every base half a clock off the phases it names (the mid-cycle events landed 0.16 ns after the boundary: a clock off at all five corners). Then the coarse boundary-100ps event, 18 ns after the gated event's re-arm (COARSE_AT 222 ns), came a clock later on transistors at ss_hot (2.001 ns; the other corners within 0.07 ns): COARSE_AT 246 ns, 42 ns after that re-arm, gave 0.008 ns at ss_hot (`signoff sim signoff/channel.toml modelagree --corner ss_hot`; the other four corners were run at 222 ns, not at 246 ns, before CI). The model itself keeps one boundary whatever the time since the last recharge: events within ~11 ns of a re-arm can be a clock off in the model (a limit of the model, written in the README).
- **held_off_current read 1000 at tt in the clean-clone CI run of ca710e6** (not fixed): the heldoff deck's armed check found the anode at 0.135 V at 159 ns (over 0.1 vex). A rerun of the deck at tt with more nodes saved: after the off-recharge (mr at ~16 ns) the anode is at -0.06 V, rises to 0.20 V by 60 ns and falls back slowly, while the SPAD gives 80 pA, MQ is off (pg at VDD), hold is low. Cause, seen in the same rerun with the keeper's nodes saved: the keeper's six L = 10 um stack nodes, cut from VSS by MKH during the hold, float up (k1 1.27 V, k3 3.5 to 4.5 V, above VDD, at 10-15 ns: floating nodes, not explained further) and after the off-recharge empty through MK1 into the anode (k1 1.15 V at 17 ns, 0.29 V at 40 ns); the stage 6 drawing regrouped the keeper, which changes those nodes' capacitance, and may be why stage 5's run passed. A fix to try: discharge the stack's nodes while held (a switch that does not touch the anode), then rerun heldoff and the re-arm rows.

- **held_off_current met again on the logic of issue 24** (heldoff at tt and ff_hot, `signoff sim signoff/channel.toml heldoff --corner tt,ff_hot`, commit be60a23): 0.097 uA at tt and 0.033 uA at ff_hot, the armed anode at 0.048 V at 159 ns. A rerun at tt with the keeper's nodes saved: the operating point now starts the stack graded (k1 0.65 V, k3 0.33 V), and after the off-recharge (~17 ns) the anode peaks at 0.076 V at 58 ns, below the 0.12 V re-armed level. In the run of ca710e6 the operating point had started k3 at 3.5 to 4.5 V, above VDD (the stack's nodes float while hold cuts MKH, so the operating point may put them anywhere), which gave the 0.197 V. The circuit is unchanged: the stack still floats while held, and a switch that clears its nodes while held, off the anode, is the fix to try should the deck's operating point find such a state again.

## Power-up bench (issue 24, part 1)
- **No bench saw the channel count on its own after a power-up reset.** The quench loop comes up set at power-up (in the powerup run the anode is at VDD from about 2 ns until MR's first pulse after the release) and nothing clears it in reset, so at the release the logic runs a full hold-off and row pulse with no avalanche (one count). Earlier entries met the same state and worked round it (the quench and recharge benches arm the core first; the train counts from the first re-arm after reset; deadcoarse's first photon waits 120 ns): none counted it as a fault. Cause in the benches: the reset bench's power-up case latches the SPAD from t = 0 with a photon, so the loop is set by a real avalanche there, and meas/reset.py never looked for a row pulse that no avalanche started. Fix (the bench): benches/powerup.sp ramps VDD from 0 V with no initial condition and no photon until a test photon, and meas/powerup.py and meas/reset.py print false_counts (meas/channel.py, Waves.false_counts). Measured: powerup false_counts 1 at all five corners, reset false_counts 4 at tt (`signoff sim signoff/channel.toml powerup` and `reset`). The circuit's fix is in the next section.
- **A release 0.7 ns after the bench clock's edge raced the reset synchroniser's clock at ss_cold.** The deck's first cut released rst_n at 61.7 ns (crossing VDD/2 at 61.725 ns). The synchroniser's flops run on rclk, which comes through the main clock gate and its own gate: 0.36 ns after the bench's edge at tt, 0.60 ns at ss_cold (a rerun of the deck at tt and ss_cold with rclk, rsync1 and rsync2 saved). At ss_cold rclk rose at 61.596 ns, 0.13 ns before the release, and still took it (rsync1 up at 61.954 ns), so the release passed one clock earlier than at tt (the row fell 2.85 ns after it, against 4.33 ns at tt) from inside the flops' removal window. Fix: the release at 62.4 ns, 1.4 ns after the bench's edge, about midway between two rclk edges at both corners; the row now falls 3.40 to 4.17 ns after the release at all five corners.

## A count of the reset's own (issue 24, part 2: the logic)
The cause: nothing cleared the quench loop in reset (reset holds `mr` low, design review R5, and `mr` is the only signal that resets the trigger and turns MQ off), so a loop that came up set at power-up, or held an avalanche, gave a high `sense` at the release, which the logic took as an event: a hold-off and a row pulse with no avalanche of their own. The fix is in rtl/holdoff.sv: inside the logic reset acts as `off` (the force-off's first flop o1 takes `off | ~rsync2`), so the mask keeps `sense` out of the synchroniser and the row, and a release runs the `off` fall's recharge (`mr` for one clock at the release's fifth gated edge), which resets the trigger and recharges the anode. `mr` stays low in reset. Each attempt below ran the logic bench (tb/holdoff_tb.sv, its reset checks rewritten for this behaviour: 115 reset failures on the logic before the fix) and the flow (`make flow-report`, its setup slack at the kit's ss_n40C_1v60 Liberty; +0.063 ns before):
- **First cut, kept only one commit: the port `hold` set in reset too** (o1 feeding hold as well; flow +0.015 ns). Holding MQ on through reset cut the keeper from VSS (MKH), and after the release the armed anode crept up: 0.097 V 34 ns after the reset's recharge at tt (reset deck, against 0.063 V after the kept fix and after an event's own recharge). Cause: the keeper's stack, floating while held, empties into the anode (the same mechanism as held_off_current's). Fix: the port `hold` follows `off` alone (a flop o1h beside o1 on oclk, which runs only in reset and while `off` changes), so in reset MQ is left to the quench loop and the keeper stays on.
- **o1 set asynchronously by reset instead** (`o1` a flop with asynchronous set on arst_n, no gate in its data path): the flow's setup slack fell to -0.193 ns (the flow's placement moved, not a path through o1). Not kept.
- **SETUP_SLACK_MARGIN = 0.1 in the flow's configuration** (on the kept RTL, to buy back slack): -0.086 ns. Not kept.
- **Kept**: +0.0044 ns (met; the worst endpoints are the counter's load choice and the main gate's enable, 0.00 to 0.07 ns, none through the new flops; the same figure on a second run from a clean folder). The margin fell from +0.063 ns: the flow's placement moves by about that much with any change to the RTL (attempt 6's notes).
- **modelagree missed by a whole clock at ss_hot** on the table remade for this logic (`make model-params`' steps at commit eadd923; `signoff sim signoff/channel.toml modelagree --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0 -j 5`): 2.003 ns, both boundary-100ps events (fine at 74 ns, 22 ns after the conditioning event's mr; coarse at 246 ns, 42 ns after the gated event's re-arm) taken a clock later on transistors; 0.074 ns or less elsewhere. The table is unchanged within 8 ps (capture offset 0.9115 ns at ss_hot against 0.9113), so the transistors' boundary moved with the event's history: the fine event's detection took 0.792 ns on transistors, where the characterisation's runs 60 ns after their conditioning mr took 0.736 to 0.742 ns at onset phases 0.13 ns either side. Fix: the first event of each range, the boundary-100ps one, comes 60 ns after the last mr, the history at which the table is measured (model/agree.py: FINE_AT 112, COARSE_AT 298 ns; the run 52 ns longer): 0.046 ns at worst (ss_cold; ss_hot 0.003 ns), the same command. The model still holds one capture offset a corner whatever the history.


## The anode after an `off` window (issue 28, documents)
- **The datasheet said the anode stays below the 0.12 V re-armed level after an `off` window** (bullet "`off` falls", from the heldoff deck's 10 ns window at tt, commit be60a23: 0.076 V). Cause: one window length was taken for all. The keeper's stack is cut from VSS for as long as `hold` is high, so the charge it gives back after the off-recharge grows with the window's length and with the charge the stack held when the window began; the rerun on ca710e6 already showed 0.197 V at tt. Fix: the bullet now says so, gives both figures and says that longer windows were not run here. No circuit was changed and nothing was simulated for this.
