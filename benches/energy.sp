* energy: energy from the 1.8 V supply per counted avalanche (energy_per_count)
* The channel's leaf cells wired as in cells/frontend.spice and
* cells/channel.spice, each on its own 0 V ammeter from the one VDD, so the
* energy splits by cell: the drawn core `core` (sense, quench, recharge;
* simulated on its extraction in sign-off), the row driver, and the hold-off
* logic. In sign-off the logic is the cell holdoff of signoff/channel.toml,
* the OpenROAD flow's netlist after clock-tree synthesis
* (build/holdoff_cts/holdoff.spice, `make flow-netlist`): signoff takes the
* deck's own definitions of its listed cells and of kit cells out, so the
* Yosys netlist included below (build/holdoff/holdoff.spice, the same ports)
* is simulated only when the deck is run by hand. Fine range,
* dly 9, wid 1: 20 ns hold-off.
* 0-100 ns: reset, arming and idle (the idle window is 60-100 ns, twenty
* clocks, after any power-up hold-off);
* 110 ns on: 4 photons 60 ns apart (thirty clocks: the same event phase each
* time, so more photons would repeat the same event), each a counted avalanche.
* meas/energy.py takes the energy over 105-345 ns less the idle power over
* that time, per counted event (row pulses), and the split by cell.
.include ../cells/core.spice
.include ../cells/rowdrv.spice
.include ../build/holdoff/holdoff.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vicore VDD vcore 0
virowdrv VDD vrowdrv 0
vilogic VDD vlogic 0
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vph ph 0 pulse(0 1 110n 10p 10p 100p 60n 4)
vcoarse coarse 0 0
vdly0 dly0 0 {vdd}
vdly1 dly1 0 0
vdly2 dly2 0 0
vdly3 dly3 0 {vdd}
vdly4 dly4 0 0
vwid0 wid0 0 {vdd}
vwid1 wid1 0 0
vwid2 wid2 0 0
vwid3 wid3 0 0
vwid4 wid4 0 0
* hold: the logic's force-off output to the core; off is tied low (not held off)
xcore anode sense mr ng hold 0 vcore 0 core
xrowdrv dead row vrowdrv 0 rowdrv
xlogic clk rst_n sense dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse 0 rch mr dead hold vlogic 0 holdoff
crow row 0 {crow}

.save v(row) v(anode) i(vspad) i(vdd) i(vicore) i(virowdrv) i(vilogic)
.tran 0.5n 350n
.control
run
write energy.raw
.endc
.end
