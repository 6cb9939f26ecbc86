# mk/logic.mk: the hold-off logic (rtl/holdoff.sv), included by the top Makefile.
#
#   make logic      build/holdoff/holdoff.spice  the Yosys netlist as kit cells
#                                                (pytest's structure tests; the
#                                                transistor benches take the
#                                                flow's: mk/flow.mk)
#                   build/holdoff/holdoff_flow.v the same synthesis with bus
#                                                ports: the OpenROAD flow's input
#                   build/holdoff/holdoff.vvp    d_cosim view: Icarus (ivlng)
#   make logic-bench  the self-checking bench tb/holdoff_tb.sv (Icarus, zero
#                   delay): prints checks, failures and reset_failures; fails
#                   only if the bench could not run to its end (sign-off bench
#                   `logicbench`, whose rows judge the figures)
#   make logic-tb   the same bench; also fails on any failure
#   make logic-sta  OpenSTA on build/holdoff/holdoff.v (flow/sta.tcl) at tt,
#                   ss_100C_1v60, ss_n40C_1v60, ff_100C_1v95; fails on a
#                   negative setup or hold slack
#
# Paths are relative to the project root. LOGIC_BUILD moves the outputs (the
# tests build into a scratch folder with it).

LOGIC_BUILD ?= build/holdoff
PDK_ROOT    ?= /opt/pdk
YOSYS       ?= yosys
IVERILOG    ?= iverilog
VVP         ?= vvp
PYTHON      ?= python3

HD_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB   := $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# Gates are mapped for delay on the slowest corner's Liberty (same cells):
# flow/abc_ss.script maps to a 0.7 ns target and buffers and sizes the gates,
# flow/abc_ss.constr gives ABC a weak driver on every input (a flop's Q). ABC
# does not meet that target on the counter's loop and times the asynchronous
# code inputs like flops; other scripts and targets tried were no better
# (docs/failures.md, Logic rewrite).
HD_LIB_SS := $(HD_DIR)/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
LOGIC_ABC := flow/abc_ss.script flow/abc_ss.constr
STA       ?= sta
HD_SPICE := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
# The kit's cell models: the dlclkp clock gate (the only cell the RTL names).
HD_VLOG  := $(HD_DIR)/verilog/primitives.v $(HD_DIR)/verilog/sky130_fd_sc_hd.v
IV_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0

LOGIC_RTL := rtl/holdoff.sv
LOGIC_CONVERT := flow/yosys_json_to_spice.py

# A missing tool stops make with a message naming it.
logic_need = @command -v $(1) >/dev/null 2>&1 || { echo "mk/logic.mk: '$(1)' not found on PATH: $(2)" >&2; exit 127; }

# Synthesis: flat, kit flops and gates only (no probe or lpflow cells, and no
# enable flops: edfxtp/edfxbp have 0.97 ns clock-to-Q and 0.65 ns setup at
# ss_n40C_1v60, so an enable is a gate before a plain flop), the instantiated
# kit cells (clock gates, buffers, the step gate's enable) kept as they are,
# constants on a conb tie cell, a port wired straight to another port given a
# buffer (SPICE cannot alias two subcircuit pins).
LOGIC_YOSYS_SCRIPT = \
  read_liberty -lib $(HD_LIB); \
  read_slang $(LOGIC_RTL) --top holdoff; \
  hierarchy -check -top holdoff; \
  synth -top holdoff -flatten; \
  dfflibmap -liberty $(HD_LIB) -dont_use *probe* -dont_use *lpflow* -dont_use *edf*; \
  opt_clean; \
  abc -script flow/abc_ss.script -constr flow/abc_ss.constr -liberty $(HD_LIB_SS) -dont_use *probe* -dont_use *lpflow*; \
  opt_clean; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  setundef -zero; \
  write_verilog -noattr $(LOGIC_BUILD)/holdoff_flow.v; \
  splitnets -ports; \
  opt_clean -purge; \
  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
  check -assert; \
  tee -o $(LOGIC_BUILD)/holdoff.stat stat -liberty $(HD_LIB); \
  write_json $(LOGIC_BUILD)/holdoff.json; \
  write_verilog -noattr $(LOGIC_BUILD)/holdoff.v

.PHONY: logic logic-bench logic-tb logic-sta logic-clean

logic: $(LOGIC_BUILD)/holdoff.spice $(LOGIC_BUILD)/holdoff.vvp

$(LOGIC_BUILD)/holdoff.v $(LOGIC_BUILD)/holdoff_flow.v: $(LOGIC_BUILD)/holdoff.json

$(LOGIC_BUILD)/holdoff.json: $(LOGIC_RTL) mk/logic.mk $(LOGIC_ABC)
	$(call logic_need,$(YOSYS),it synthesises $(LOGIC_RTL) to sky130_fd_sc_hd)
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -p '$(LOGIC_YOSYS_SCRIPT)'

$(LOGIC_BUILD)/holdoff.spice: $(LOGIC_BUILD)/holdoff.json $(LOGIC_CONVERT)
	$(call logic_need,$(PYTHON),it converts the netlist to SPICE)
	$(PYTHON) $(LOGIC_CONVERT) $< $(HD_SPICE) holdoff $@.tmp
	@mv $@.tmp $@

# d_cosim object: ngspice's ivlng loads it; the top module (holdoff) has a
# timescale and its ports in declaration order, vectors MSB first.
# The whole object runs at a 10 ps precision (see the RTL's timescale), so the
# kit's cell models are compiled from a run-time copy (in the build folder,
# never committed) whose timescale precision is 10 ps instead of 1 ps.
$(LOGIC_BUILD)/holdoff.vvp: $(LOGIC_RTL) mk/logic.mk
	$(call logic_need,$(IVERILOG),it compiles $(LOGIC_RTL) for d_cosim)
	@mkdir -p $(LOGIC_BUILD)/cosim
	for f in $(HD_VLOG); do sed 's#^`timescale 1ns / 1ps#`timescale 1ns / 10ps#' $$f > $(LOGIC_BUILD)/cosim/$$(basename $$f); done
	$(IVERILOG) $(IV_FLAGS) -s holdoff -o $@ $(addprefix $(LOGIC_BUILD)/cosim/,$(notdir $(HD_VLOG))) $(LOGIC_RTL)

$(LOGIC_BUILD)/holdoff_tb.vvp: $(LOGIC_RTL) tb/holdoff_tb.sv mk/logic.mk
	$(call logic_need,$(IVERILOG),it compiles tb/holdoff_tb.sv)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) $(IV_FLAGS) -s holdoff_tb -o $@ $(HD_VLOG) $(LOGIC_RTL) tb/holdoff_tb.sv

# Runs the bench and keeps its log; fails if vvp fails or the log lacks any of
# the three figures (a bench that did not run to its end).
logic-bench: $(LOGIC_BUILD)/holdoff_tb.vvp
	$(call logic_need,$(VVP),it runs the bench)
	@set -o pipefail; $(VVP) -n $< | tee $(LOGIC_BUILD)/holdoff_tb.log || \
	 { echo "mk/logic.mk: tb/holdoff_tb.sv did not run" >&2; exit 1; }
	@for f in checks failures reset_failures; do \
	   grep -q "^$$f = [0-9][0-9]*$$" $(LOGIC_BUILD)/holdoff_tb.log || \
	   { echo "mk/logic.mk: tb/holdoff_tb.sv printed no '$$f' (did not run to its end)" >&2; exit 1; }; \
	 done

# The same bench; fails unless it reports no failure.
logic-tb: logic-bench
	@grep -q '^failures = 0$$' $(LOGIC_BUILD)/holdoff_tb.log && \
	 grep -q '^reset_failures = 0$$' $(LOGIC_BUILD)/holdoff_tb.log || \
	 { echo "mk/logic.mk: tb/holdoff_tb.sv reports failures" >&2; exit 1; }

# Static timing of the synthesised netlist; keeps its log, prints the slack
# lines and fails if any corner's setup or hold slack is negative.
logic-sta: $(LOGIC_BUILD)/holdoff.v flow/sta.tcl
	$(call logic_need,$(STA),it times the netlist (OpenSTA))
	HOLDOFF_NETLIST=$(LOGIC_BUILD)/holdoff.v PDK_ROOT=$(PDK_ROOT) $(STA) -no_init -no_splash -exit flow/sta.tcl > $(LOGIC_BUILD)/sta.log 2>&1 || \
	 { cat $(LOGIC_BUILD)/sta.log >&2; echo "mk/logic.mk: OpenSTA failed" >&2; exit 1; }
	@grep -E '^(corner|setup_slack_ns|hold_slack_ns|sta_negative) = ' $(LOGIC_BUILD)/sta.log
	@grep -q '^sta_negative = 0$$' $(LOGIC_BUILD)/sta.log || \
	 { echo "mk/logic.mk: negative slack (see $(LOGIC_BUILD)/sta.log)" >&2; exit 1; }

logic-clean:
	rm -rf $(LOGIC_BUILD)
