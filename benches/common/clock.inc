* The bench clock: a 1/tclk square wave through a kit clock buffer on its own
* bench supply (vclk), so the channel's VDD current leaves the clock source
* out and the clk pin sees a real cell's edge. Load on clk: the channel's clk
* pin (one dlclkp_4 CLK input, 4.9 fF in the tt Liberty).
vclk clkvdd 0 {vdd}
vclkin clkin 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
xclkbuf clkin 0 0 clkvdd clkvdd clk sky130_fd_sc_hd__clkbuf_1
