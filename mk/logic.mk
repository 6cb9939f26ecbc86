# mk/logic.mk: the hold-off logic (rtl/holdoff.sv), included by the top Makefile.
#
#   make logic      build/holdoff/holdoff.spice  transistor view: kit-cell netlist
#                   build/holdoff/holdoff.vvp    d_cosim view: Icarus (ivlng)
#   make logic-tb   directed self-checking bench tb/holdoff_tb.sv (Icarus)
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
HD_SPICE := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
# The kit's cell models: the dlclkp clock gate (the only cell the RTL names).
HD_VLOG  := $(HD_DIR)/verilog/primitives.v $(HD_DIR)/verilog/sky130_fd_sc_hd.v
IV_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0

LOGIC_RTL := rtl/holdoff.sv
LOGIC_CONVERT := flow/yosys_json_to_spice.py

# A missing tool stops make with a message naming it.
logic_need = @command -v $(1) >/dev/null 2>&1 || { echo "mk/logic.mk: '$(1)' not found on PATH: $(2)" >&2; exit 127; }

# Synthesis: flat, kit flops and gates only (no probe or lpflow cells), the
# instantiated dlclkp gates kept as they are, constants on a conb tie cell, a
# port wired straight to another port given a buffer (SPICE cannot alias two
# subcircuit pins).
LOGIC_YOSYS_SCRIPT = \
  read_liberty -lib $(HD_LIB); \
  read_slang $(LOGIC_RTL) --top holdoff; \
  hierarchy -check -top holdoff; \
  synth -top holdoff -flatten; \
  dfflibmap -liberty $(HD_LIB) -dont_use *probe* -dont_use *lpflow*; \
  opt_clean; \
  abc -liberty $(HD_LIB) -dont_use *probe* -dont_use *lpflow*; \
  opt_clean; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  setundef -zero; \
  splitnets -ports; \
  opt_clean -purge; \
  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
  check -assert; \
  tee -o $(LOGIC_BUILD)/holdoff.stat stat -liberty $(HD_LIB); \
  write_json $(LOGIC_BUILD)/holdoff.json

.PHONY: logic logic-tb logic-clean

logic: $(LOGIC_BUILD)/holdoff.spice $(LOGIC_BUILD)/holdoff.vvp

$(LOGIC_BUILD)/holdoff.json: $(LOGIC_RTL) mk/logic.mk
	$(call logic_need,$(YOSYS),it synthesises $(LOGIC_RTL) to sky130_fd_sc_hd)
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -p '$(LOGIC_YOSYS_SCRIPT)'

$(LOGIC_BUILD)/holdoff.spice: $(LOGIC_BUILD)/holdoff.json $(LOGIC_CONVERT)
	$(call logic_need,$(PYTHON),it converts the netlist to SPICE)
	$(PYTHON) $(LOGIC_CONVERT) $< $(HD_SPICE) holdoff $@.tmp
	@mv $@.tmp $@

# d_cosim object: ngspice's ivlng loads it; the top module (holdoff) has a
# timescale and its ports in declaration order, vectors MSB first.
$(LOGIC_BUILD)/holdoff.vvp: $(LOGIC_RTL) mk/logic.mk
	$(call logic_need,$(IVERILOG),it compiles $(LOGIC_RTL) for d_cosim)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) $(IV_FLAGS) -s holdoff -o $@ $(HD_VLOG) $(LOGIC_RTL)

$(LOGIC_BUILD)/holdoff_tb.vvp: $(LOGIC_RTL) tb/holdoff_tb.sv mk/logic.mk
	$(call logic_need,$(IVERILOG),it compiles tb/holdoff_tb.sv)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) $(IV_FLAGS) -s holdoff_tb -o $@ $(HD_VLOG) $(LOGIC_RTL) tb/holdoff_tb.sv

# Runs the bench, keeps its log and fails unless it reports no failure.
logic-tb: $(LOGIC_BUILD)/holdoff_tb.vvp
	$(call logic_need,$(VVP),it runs the bench)
	$(VVP) -n $< | tee $(LOGIC_BUILD)/holdoff_tb.log
	@grep -q '^failures = 0$$' $(LOGIC_BUILD)/holdoff_tb.log && \
	 grep -q '^reset_failures = 0$$' $(LOGIC_BUILD)/holdoff_tb.log || \
	 { echo "mk/logic.mk: tb/holdoff_tb.sv reports failures" >&2; exit 1; }

logic-clean:
	rm -rf $(LOGIC_BUILD)
