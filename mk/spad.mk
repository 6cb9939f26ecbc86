# Bench SPAD: Verilog-A model compiled to OSDI for ngspice (included by the top Makefile).

.PHONY: spad
spad: build/models/spad.osdi

build/models/spad.osdi: models/spad.va
	@command -v openvaf >/dev/null 2>&1 || { echo "spad.mk: openvaf not found on PATH (needed to compile models/spad.va)" >&2; exit 1; }
	mkdir -p build/models
	openvaf models/spad.va -o build/models/spad.osdi
