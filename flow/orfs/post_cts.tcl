# flow/orfs/post_cts.tcl: run by the stock flow after clock-tree synthesis
# (POST_CTS_TCL in flow/orfs/config.mk; the flow's own repair there is off,
# SKIP_CTS_REPAIR_TIMING = 1). The constraints are read again with the tree
# built (propagated clocks), then timing is repaired against the tree and the
# cells legalised. The flow has unset SDC_FILE by now: the path comes as
# HOLDOFF_SDC.
set ::clock_tree_built 1
source $::env(HOLDOFF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
