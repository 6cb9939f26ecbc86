# flow/orfs/config.mk: the hold-off logic (rtl/holdoff.sv) through the stock
# OpenROAD flow (ORFS in $FLOW_HOME), platform sky130hd, 500 MHz.
# Run by mk/flow.mk (`make flow`), which sets WORK_HOME under build/.
#
# Paths count from this file's folder, so a patched copy of the project (a
# planted fault's build) runs on its own RTL.

HOLDOFF_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
HD_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = holdoff
export DESIGN_NICKNAME = holdoff
export PLATFORM        = sky130hd

# Synthesis: the project's own (mk/flow.mk passes SYNTH_NETLIST_FILES, the
# netlist that mk/logic.mk maps for delay at the slow corner), so ORFS's own
# synthesis step copies it. Without it, ORFS synthesises the RTL as below.
# The RTL is SystemVerilog: read by the slang front end. It instantiates kit
# cells by name (its clock gates, the gated clock's buffer, the reset buffer;
# all named u_*): Yosys takes them from the Liberty as black boxes and keeps
# them, and the SDC marks them dont_touch for OpenROAD.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(or $(HOLDOFF_RTL),$(HOLDOFF_ROOT)/rtl/holdoff.sv)
export SDC_FILE           = $(HOLDOFF_ROOT)/flow/orfs/constraint.sdc
# post_cts.tcl reads the SDC again after the tree (SDC_FILE is unset by then).
export HOLDOFF_SDC        = $(SDC_FILE)

# Two timing corners, each repaired: the slow one is the kit's slowest
# Liberty at or beyond the specification's corner (-20 C, 1.62 V: at 1.6 V
# the cold end is the slower), the fast one its highest supply at the cold
# end (the fastest hold paths).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# No buffers on the ports: the flow's port buffer was a clkdlybuf4s15_1
# (0.4 to 0.9 ns at the slow corner) on sense, rst_n, rch, mr and dead, which
# delayed the asynchronous onset path (sense to dead) and clk to re-armed.
# The ports meet kit cells of the analog blocks a few um away; the SDC sets
# their loads and the flow sizes the drivers. The free clock never gets one.
export DONT_BUFFER_PORTS = 1

# A small block (100 to 300 cells): a loose core. The placement density was
# 0.55 until the force-off logic (issue 12); on its final RTL 0.65 gave
# +0.063 ns of setup slack at ss_n40C_1v60, 0.70 +0.045, 0.75 +0.046 (and on
# the cut before it 0.55 +0.004, 0.60 -0.004, 0.65 +0.057, 0.70 +0.064, 0.75
# +0.031, 0.80 +0.023: docs/failures.md, "Logic, force-off"): closer cells,
# shorter wires on the sclk-to-sclk paths.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# Sizing may change a cell's footprint (the platform sets 1 after this file
# is read, hence `override`):
# at the slow corner the mapper's one-drive complex gates (o32a, or3) are
# where the cycle goes, and the repair needs stronger cells of other widths;
# detailed placement legalises after each repair.
override export MATCH_CELL_FOOTPRINT = 0

# Timing repair: a hold margin over the fast corner; no other margin.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# The tree is built first, then the SDC is read again with the tree built and
# timing repaired against it (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(HOLDOFF_ROOT)/flow/orfs/pre_cts.tcl
export POST_CTS_TCL           = $(HOLDOFF_ROOT)/flow/orfs/post_cts.tcl

# The clock tree, chosen for energy (design review S4): the gated clocks
# switch on every fine step of a dead time. The RTL draws its own tree of
# kit cells (clock gates and a clock buffer), which pre_cts.tcl has the tree
# builder leave as drawn: the stock tree (H-trees of clkbuf_2 on the four
# gated nets of the committed RTL) drew 12.9 pJ an event in the logic at tt
# against 10.7 pJ without it (energy bench on the post-CTS netlists), and
# its root on a stock build is a clkbuf_16 (about 0.19 pJ a cycle at tt).
# A clock net that no RTL cell drives gets a tree of clkbuf_2 only.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
# The flow's tree arguments, but no dummy loads (a dummy load on a gated
# clock costs energy every cycle and times nothing) and no sink clustering
# (a cluster buffer per few flops adds a level of latency).
export CTS_ARGS = -repair_clock_nets -dont_use_dummy_load -buf_list {$(CTS_BUF_LIST)}

export EQUIVALENCE_CHECK = 0
