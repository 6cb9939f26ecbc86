# The hold-off logic through the stock OpenROAD flow

ORFS in `$FLOW_HOME`, platform sky130hd, clock period 2.0 ns, CORNERS = slow
fast (the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty). Run from the
project's root:

    make flow           the project's synthesis (mk/logic.mk: build/holdoff/holdoff_flow.v,
                        passed as SYNTH_NETLIST_FILES) through floorplan, placement,
                        clock-tree synthesis, routing and the final reports, in build/flow/
    make flow-report    the `flow` bench's figures (meas/flow_report.py)
    make flow-netlist   the netlist after clock-tree synthesis as the SPICE
                        subcircuit `holdoff` (build/holdoff_cts/holdoff.spice),
                        ports as the Yosys netlist's

| file | what |
|---|---|
| config.mk | the design's flow variables (each with its reason) |
| constraint.sdc | the clock, the asynchronous inputs (sense, rst_n, codes), the outputs' loads, dont_touch on the RTL's own kit cells |
| pre_cts.tcl | the tree builder leaves the nets driven by the RTL's clock cells as drawn |
| post_cts.tcl | the SDC read again with the tree built, then timing repair and legalisation |
| write_netlist.tcl | the post-CTS database as Verilog without tap, fill and decap cells |

Any change to the RTL, its synthesis, these files or `mk/flow.mk` reruns the
flow from its start. `FLOW_CORES` (default 1) sets the tools' threads.
`docs/failures.md` (Flow) lists what went wrong on the way and why the
settings are as they are.
