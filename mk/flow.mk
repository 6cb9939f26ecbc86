# mk/flow.mk: the hold-off logic through the stock OpenROAD flow (ORFS in
# $(FLOW_HOME), platform sky130hd, 500 MHz, CORNERS = slow fast), included by
# the top Makefile. The design's configuration and constraints are in
# flow/orfs/; the flow's work folders live under $(FLOW_WORK) (build/).
#
#   make flow          the flow to its final reports (routed DRC, timing on
#                      the extracted block): $(FLOW_WORK)/results/.../6_final.odb
#   make flow-report   make flow, then the figures of the `flow` bench
#                      (meas/flow_report.py): period_ns, setup_slack_ns,
#                      hold_slack_ns, drc_violations
#   make flow-netlist  the netlist after clock-tree synthesis as the SPICE
#                      subcircuit `holdoff` (ports as build/holdoff/holdoff.spice:
#                      clk rst_n sense dly0..4 wid0..4 coarse off rch mr dead hold VDD VSS)
#                      in $(FLOW_NETLIST)/holdoff.spice; runs the flow to CTS
#                      only when the whole flow is not up to date (a planted
#                      fault's build calls this)
#   make flow-clean    removes $(FLOW_WORK) and $(FLOW_NETLIST)
#
# Any change to the RTL, the flow's configuration, constraints or scripts, or
# this file reruns the flow from synthesis in a fresh work folder. Each run's
# wall and core time (user + sys) goes to $(FLOW_WORK)/time_*.txt.

FLOW_HOME    ?= /opt/orfs/flow
OPENROAD     ?= openroad
FLOW_WORK    ?= build/flow
FLOW_NETLIST ?= build/holdoff_cts
# Threads for the flow's tools: one, so that it shares the machine well.
FLOW_CORES   ?= 1

FLOW_RTL ?= rtl/holdoff.sv
# The flow starts from the project's own synthesis (mk/logic.mk: Yosys, gates
# mapped by ABC for delay at the slow corner's Liberty), with bus ports kept:
# ORFS's synthesis maps at tt and its slow-corner paths came out 0.4 ns
# longer (docs/failures.md, Flow). ORFS takes it as SYNTH_NETLIST_FILES.
FLOW_SYNTH ?= build/holdoff/holdoff_flow.v
FLOW_EXTRA ?= SYNTH_NETLIST_FILES=$(abspath $(FLOW_SYNTH))
FLOW_SRC := $(FLOW_RTL) $(FLOW_SYNTH) flow/orfs/config.mk flow/orfs/constraint.sdc flow/orfs/pre_cts.tcl \
            flow/orfs/post_cts.tcl mk/flow.mk
FLOW_RES := $(FLOW_WORK)/results/sky130hd/holdoff/base
FLOW_TIME = /usr/bin/time -f "wall_s = %e\nuser_s = %U\nsys_s = %S"

# ORFS's own Makefile, run in the work folder with a clean make environment.
flow_orfs = cd $(FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
  $(FLOW_TIME) -o time_$(1).txt \
  make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/orfs/config.mk) \
  WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) HOLDOFF_RTL=$(abspath $(FLOW_RTL)) $(FLOW_EXTRA) $(1) > $(1).log 2>&1 || \
  { tail -30 $(1).log >&2; echo "mk/flow.mk: the flow failed at '$(1)' (see $(FLOW_WORK)/$(1).log)" >&2; exit 1; }

flow_need = @test -f $(FLOW_HOME)/Makefile || { echo "mk/flow.mk: no ORFS at FLOW_HOME=$(FLOW_HOME)" >&2; exit 127; }; \
  command -v $(OPENROAD) >/dev/null 2>&1 || { echo "mk/flow.mk: '$(OPENROAD)' not found on PATH: it runs the flow" >&2; exit 127; }

# The post-CTS SPICE's port order: the transistor benches' (cells/channel.spice).
FLOW_PORTS := clk rst_n sense dly0 dly1 dly2 dly3 dly4 wid0 wid1 wid2 wid3 wid4 coarse off rch mr dead hold

.PHONY: flow flow-report flow-netlist flow-clean

flow: $(FLOW_RES)/6_final.odb

flow-report: flow
	$(PYTHON) meas/flow_report.py $(FLOW_WORK)

flow-netlist: $(FLOW_NETLIST)/holdoff.spice

# Synthesis to clock-tree synthesis (with post_cts.tcl's timing repair), from
# a fresh work folder.
$(FLOW_RES)/4_cts.odb: $(FLOW_SRC)
	$(flow_need)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(call flow_orfs,cts)

# The rest: routing (and its DRC report), fill, extraction and final timing.
$(FLOW_RES)/6_final.odb: $(FLOW_RES)/4_cts.odb
	$(flow_need)
	$(call flow_orfs,finish)
	@test -f $@

# The post-CTS netlist: Verilog from the flow's database (physical-only cells
# dropped), read by Yosys against the kit's Liberty, then the kit-cell SPICE.
$(FLOW_NETLIST)/holdoff_cts.v: $(FLOW_RES)/4_cts.odb flow/orfs/write_netlist.tcl
	$(flow_need)
	@mkdir -p $(FLOW_NETLIST)
	ODB_FILE=$< VERILOG_FILE=$@.tmp $(OPENROAD) -no_init -no_splash -exit flow/orfs/write_netlist.tcl > $(FLOW_NETLIST)/write_netlist.log 2>&1 || \
	 { cat $(FLOW_NETLIST)/write_netlist.log >&2; exit 1; }
	@mv $@.tmp $@

$(FLOW_NETLIST)/holdoff.json: $(FLOW_NETLIST)/holdoff_cts.v
	$(call logic_need,$(YOSYS),it reads the flow's netlist)
	$(YOSYS) -q -l $(FLOW_NETLIST)/yosys.log -p 'read_liberty -lib $(HD_LIB); read_verilog $<; hierarchy -check -top holdoff; check -assert; tee -o $(FLOW_NETLIST)/holdoff.stat stat -liberty $(HD_LIB); write_json $@'

$(FLOW_NETLIST)/holdoff.spice: $(FLOW_NETLIST)/holdoff.json flow/yosys_json_to_spice.py
	$(PYTHON) flow/yosys_json_to_spice.py --ports "$(FLOW_PORTS)" $< $(HD_SPICE) holdoff $@.tmp
	@mv $@.tmp $@

flow-clean:
	rm -rf $(FLOW_WORK) $(FLOW_NETLIST)
