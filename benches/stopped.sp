* stopped: 1.8 V supply current, armed, bench clock stopped (stopped_clock_current)
* The whole channel on transistors (cells/channel.spice): the drawn core
* `core` (sense, quench, recharge; simulated on its extraction in sign-off),
* the row driver, and the hold-off logic as the OpenROAD flow's netlist after
* clock-tree synthesis (build/holdoff_cts/holdoff.spice, `make flow-netlist`).
* The clock runs through reset (released at
* 10 ns) and arming, and is stopped at 60.5 ns, low. The figure is the mean
* VDD current from 200 ns to 400 ns: leakage of the logic, MQ, MR, the
* row driver and the sense trigger.
.include ../cells/channel.spice
.include common/spad.inc
.include common/clock_gated.inc

vdd VDD 0 {vdd}
vclken clken 0 pwl(0 {vdd} 60.5n {vdd} 60.55n 0)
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

.tran 0.5n 400n
.meas tran iavg avg i(vdd) from=200n to=400n
.meas tran ivdd_ua param='-iavg*1e6'
.meas tran row_v find v(row) at=399n
.meas tran anode_v find v(anode) at=399n
.end
