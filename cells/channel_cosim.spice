* channel_cosim: the same channel as channel.spice with its hold-off logic as
* RTL (rtl/holdoff.sv) through ngspice's d_cosim and Icarus (cells/holdoff_cosim.spice),
* for the long photon train. The analog frontend is on transistors.
.include frontend.spice
.include holdoff_cosim.spice

.subckt channel_cosim anode row clk rst_n dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off hr VDD VSS
xfe anode sense mr dead hold hr row VDD VSS frontend
xlogic clk rst_n sense dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off rch mr dead hold VDD VSS holdoff_cosim
.ends channel_cosim
