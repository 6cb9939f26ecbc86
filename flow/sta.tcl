# flow/sta.tcl: static timing of the synthesised hold-off logic (OpenSTA).
#
#   sta -no_init -no_splash -exit flow/sta.tcl     (run by `make logic-sta`)
#
# Environment: HOLDOFF_NETLIST (Yosys write_verilog netlist, default
# build/holdoff/holdoff.v), PDK_ROOT (default /opt/pdk).
#
# Four corners of the kit's Liberty: tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60,
# ff_100C_1v95. Constraints (architecture: Operation, Code rules):
#   - clk is the free 2 ns (500 MHz) bench clock, propagated through the
#     clock gates (u_cg_main, then u_cg_step, u_cg_pre and u_cg_rst) and the
#     clock buffer u_gclk_buf, so the skew of the second-level gated clocks is
#     counted; no wires (pre-layout).
#   - rst_n, sense, off, dly*, wid*, coarse are asynchronous: sense is synchronised
#     (the gate's latch, then s1, s2), rst_n's release by rsync1, rsync2, and
#     the codes are quasi-static, sampled once per event at E0. They get an
#     input delay of 0 and are false paths.
#   - 0.1 ns input slew; outputs unconstrained (they drive analog blocks).
# Checks: setup and recovery (max), hold and removal (min), and the clock
# gates' enable setup/hold, all in the clk group and the asynchronous group.
# Prints per corner `setup_slack_ns` (worst max-delay slack) and
# `hold_slack_ns` (worst min-delay slack), then `sta_negative = N`, the count
# of negative figures; the make target fails when N > 0.

set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set netlist [expr {[info exists ::env(HOLDOFF_NETLIST)] ? $::env(HOLDOFF_NETLIST) : "build/holdoff/holdoff.v"}]
set libdir  $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60 ff_100C_1v95}

define_corners {*}$corners
foreach c $corners {
    read_liberty -corner $c $libdir/sky130_fd_sc_hd__$c.lib
}
read_verilog $netlist
link_design holdoff

create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]
set async_in [get_ports {rst_n sense dly* wid* coarse off}]
set_input_delay 0 -clock clk $async_in
set_false_path -from $async_in

set negative 0
foreach c $corners {
    set scene [get_scenes $c]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
    set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts [format "corner = %s" $c]
    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
    if {$setup < 0} { incr negative }
    if {$hold < 0} { incr negative }
}

# The worst paths at the slowest corners and the fastest, for the log.
foreach c {ss_n40C_1v60 ss_100C_1v60} {
    report_checks -path_delay max -scenes [get_scenes $c] -format end -group_path_count 4 -digits 3
    report_checks -path_delay max -scenes [get_scenes $c] -digits 3
}
report_checks -path_delay min -scenes [get_scenes ff_100C_1v95] -format end -group_path_count 4 -digits 3
report_checks -path_delay min -scenes [get_scenes ff_100C_1v95] -digits 3
puts "sta_negative = $negative"
