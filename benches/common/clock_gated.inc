* The bench clock with a stop: as clock.inc, but the square wave passes a kit
* AND gate enabled by the deck's node clken (change clken only while the
* square wave is low, at 2k + 0.5 ns, so no runt pulse reaches the channel).
* Both cells sit on the bench supply vclk, outside the channel's VDD.
vclk clkvdd 0 {vdd}
vclkin clkraw 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
xclkand clkraw clken 0 0 clkvdd clkvdd clkin sky130_fd_sc_hd__and2_1
xclkbuf clkin 0 0 clkvdd clkvdd clk sky130_fd_sc_hd__clkbuf_1
