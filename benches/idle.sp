* idle: 1.8 V supply current, armed, bench clock running (idle_current)
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge; simulated on its extraction in sign-off),
* the row driver, and the hold-off logic as the OpenROAD flow's netlist after
* clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`).
* Reset is released at 10 ns; the channel
* arms within a few clocks and then only its clock gate sees the clock. The
* figure is the mean VDD current from 100 ns to 300 ns (100 clock periods),
* from a transient: an operating point alone can leave latches undecided.
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock.inc

vdd VDD 0 {vdd}
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vph ph 0 0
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
xch anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse 0 0 VDD 0 channel
crow row 0 {crow}

.tran 0.5n 300n
.meas tran iavg avg i(vdd) from=100n to=300n
.meas tran ivdd_ua param='-iavg*1e6'
.meas tran row_v find v(row) at=299n
.meas tran anode_v find v(anode) at=299n
.end
