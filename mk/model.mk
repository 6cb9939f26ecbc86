# mk/model.mk: the real-number system model (model/channel.sv), included by
# the top Makefile.
#
#   make model         build/model/channel.vvp: the model with rtl/holdoff.sv
#                      inside and the kit's functional cell models (Icarus)
#   make countrate     seeded Poisson trains from 0.1 to 50 Mc/s in the fine
#                      (dly 9, wid 1: 20 ns) and coarse (dly 4, wid 1) ranges at
#                      tt: build/countrate/countrate.csv (counted against
#                      incident rate); the gated case (fine d9w1, 300 ns
#                      counting windows between 300 ns held with off high):
#                      build/countrate/countrate_gated.csv (counts per window
#                      against incident rate); both in docs/countrate.png
#   make model-params  the corner table model/params.csv, from transistor runs:
#                      signoff sim of the command bench modelchar at the five
#                      corners (two at a time) and of modelcharcosim at tt
#                      (the train bench's view of the logic), then
#                      model/characterise.py collect. About 30 core-minutes;
#                      rerun it whenever the logic (RTL or netlist) or the
#                      core changes, and commit the table (its header names
#                      the commit characterised)

PYTHON      ?= python3
IVERILOG    ?= iverilog
PDK_ROOT    ?= /opt/pdk
MODEL_BUILD := build/model
MODEL_VVP   := $(MODEL_BUILD)/channel.vvp
MODEL_HD_VLOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
                 $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,sf_cold

.PHONY: model countrate model-params

model: $(MODEL_VVP)

$(MODEL_VVP): model/channel.sv rtl/holdoff.sv mk/model.mk
	@command -v $(IVERILOG) >/dev/null 2>&1 || { echo "mk/model.mk: '$(IVERILOG)' not found on PATH: it compiles model/channel.sv" >&2; exit 127; }
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0 -s channel_model -o $@ $(MODEL_HD_VLOG) rtl/holdoff.sv model/channel.sv

countrate: $(MODEL_VVP) model/params.csv
	$(PYTHON) -m model.countrate --out build/countrate/countrate.csv --png docs/countrate.png

model-params: all
	signoff sim signoff/channel.toml modelchar --corner $(MODEL_CORNERS) -j 2 --out $(MODEL_BUILD)/char
	signoff sim signoff/channel.toml modelcharcosim --corner tt --out $(MODEL_BUILD)/charcosim
	$(PYTHON) -m model.characterise collect $(MODEL_BUILD)/char $(MODEL_BUILD)/charcosim --out model/params.csv \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl cells layout flow || echo ' with uncommitted changes')"
