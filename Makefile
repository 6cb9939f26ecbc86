# klaxon-quench: one SPAD photon-counting channel on SKY130.
#
#   make          build what the benches need: the SPAD's OSDI, the logic's
#                 Yosys netlist and d_cosim object, its netlist after clock-
#                 tree synthesis in the OpenROAD flow (mk/flow.mk), the photon
#                 train, the offtrain bench's `off` windows, the drawn core's GDS
#   make countrate  the model's counted against incident rate (mk/model.mk)
#   make spadsweep  the datasheet's SPAD sweep (mk/datasheet.mk)
#   make sim      set-up, then the channel on the photon train at tt (signoff
#                 sim): its counts, and a plot of one event in build/sim/
#   make test     set-up, then every test: pytest, and both sign-off runs
#                 (signoff/core.toml: the drawn core; signoff/channel.toml:
#                 the channel on the core's extraction), after printing
#                 signoff/pending. Each phase's wall and core time goes to
#                 build/ci/phases.tsv (meas/ci_phase.py)
#   make setup    the Python packages the project imports, and a check that
#                 every tool is on PATH
#
# Only sky130A is supported: PDK must be sky130A (any other name is refused).

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

KITS := sky130A
ifeq ($(filter $(PDK),$(KITS)),)
$(error unknown kit '$(PDK)': this IP is built on $(KITS) only)
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice),)
$(error kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT))
endif

TOOLS := ngspice openvaf iverilog vvp yosys openroad signoff

.PHONY: all setup tools sim test pytest signoff clean train offtrain
all: spad logic flow-netlist train offtrain layout

include mk/*.mk

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null 2>&1 || { echo "make: '$$tool' not found on PATH: it is needed here" >&2; exit 127; }; done

setup: tools
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

# The photon train of the train bench (a build product of its generator).
train: build/train/photons.spice
build/train/photons.spice: benches/photon_train.py
	$(PYTHON) benches/photon_train.py --out build/train

# The `off` windows and photons of the offtrain bench (its generator's build product).
offtrain: build/offtrain/off.spice
build/offtrain/off.spice: benches/off_train.py benches/photon_train.py
	$(PYTHON) benches/off_train.py --out build/offtrain

sim: setup all
	signoff sim signoff/channel.toml train --corner tt
	$(PYTHON) meas/plot_event.py build/signoff/channel.sim.train/spec/train/tt/train.raw build/sim/event.png

# One phase of CI, timed (wall and core time) into build/ci/phases.tsv.
PHASE = $(PYTHON) meas/ci_phase.py

pytest: setup all
	$(PHASE) pytest -- $(PYTHON) -m pytest -q tests

signoff: setup all
	@echo "== signoff/pending (open items, printed by every sign-off run) =="
	@cat signoff/pending
	$(PHASE) signoff-core -- signoff run signoff/core.toml
	$(PHASE) signoff-channel -- signoff run signoff/channel.toml
	@echo "== SPADs served (meas/spadrange.py, from that run's values) =="
	$(PYTHON) -m meas.spadrange build/signoff/channel/spec/values.csv

test: pytest signoff

clean:
	rm -rf build spec
