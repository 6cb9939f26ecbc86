* energy: energy from the 1.8 V supply per counted avalanche (energy_per_count)
* The channel's leaf blocks wired as in cells/frontend.spice and
* cells/channel.spice, each on its own 0 V ammeter from the one VDD, so the
* energy splits by block. Fine range, dly 9, wid 1: 20 ns hold-off.
* 0-140 ns: reset, arming and idle (the idle window is 60-140 ns, after any
* power-up hold-off);
* 150 ns on: 10 photons 60 ns apart, each a counted avalanche.
* meas/energy.py takes the energy over 145-745 ns less the idle power over
* that time, per counted event (row pulses), and the split by block.
.include ../cells/sense.spice
.include ../cells/quench.spice
.include ../cells/recharge.spice
.include ../cells/rowdrv.spice
.include ../build/holdoff/holdoff.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
visense VDD vsense 0
viquench VDD vquench 0
virecharge VDD vrecharge 0
virowdrv VDD vrowdrv 0
vilogic VDD vlogic 0
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vph ph 0 pulse(0 1 150n 10p 10p 100p 60n 10)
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
xsense anode sense vsense 0 sense
xquench sense mr ng pg anode vquench 0 quench
xrecharge mr pg ng anode vrecharge 0 recharge
xrowdrv dead row vrowdrv 0 rowdrv
xlogic clk rst_n sense dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse rch mr dead vlogic 0 holdoff
crow row 0 {crow}

.save v(row) v(anode) i(vspad) i(vdd) i(visense) i(viquench) i(virecharge) i(virowdrv) i(vilogic)
.tran 0.5n 750n
.control
run
write energy.raw
.endc
.end
