* holdoff_cosim: the hold-off logic (rtl/holdoff.sv) run by Icarus inside
* ngspice through XSPICE d_cosim (simulation="ivlng"), with the same ports as
* the transistor netlist build/holdoff/holdoff.spice.
* Build the object first: make logic (build/holdoff/holdoff.vvp).
* $ROOT in sim_args is the project's absolute root (the sign-off tool replaces
* it). The caller defines .param vdd.
* The Verilog top's ports, in declaration order and MSB first: inputs clk rst_n
* sense dly[4:0] wid[4:0] coarse off; outputs rch mr dead hold.
* Every bridge and the d_cosim output delay is 10 ps: the XSPICE default of
* 1 ns would eat the dead-time budget. Inputs switch at vdd/2 (referred to
* ground, as are the outputs); VDD and VSS are ports only, for the same pin list
* as the netlist: the bridges draw no supply current.
.subckt holdoff_cosim clk rst_n sense dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2
+ wid3 wid4 coarse off rch mr dead hold VDD VSS

aholdoff_in [clk rst_n sense dly4 dly3 dly2 dly1 dly0 wid4 wid3 wid2 wid1 wid0
+ coarse off] [d_clk d_rst_n d_sense d_dly4 d_dly3 d_dly2 d_dly1 d_dly0 d_wid4
+ d_wid3 d_wid2 d_wid1 d_wid0 d_coarse d_off] holdoff_adc

aholdoff [d_clk d_rst_n d_sense d_dly4 d_dly3 d_dly2 d_dly1 d_dly0 d_wid4 d_wid3
+ d_wid2 d_wid1 d_wid0 d_coarse d_off] [d_rch d_mr d_dead d_hold] holdoff_vlog

aholdoff_out [d_rch d_mr d_dead d_hold] [rch mr dead hold] holdoff_dac

.model holdoff_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)
.model holdoff_vlog d_cosim(simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/holdoff/holdoff.vvp"])
.model holdoff_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p)

.ends holdoff_cosim
