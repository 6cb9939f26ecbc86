# mk/layout.mk: the drawn core (layout/core.py), included by the top Makefile.
#
#   make layout       build/layout/core.gds, the cell `core`, drawn by
#                     layout/core.py with klayout.db (signoff/core.toml reads it)
#   make layout-png   docs/core_layout.png from that GDS (layout/plot.py), the
#                     committed picture; run it after a change to the drawing
#
# PYTHON_EXE is the Python with the klayout module (this machine's is
# /opt/eda/bin/python); a Python without it stops make with a message.

PYTHON_EXE ?= /opt/eda/bin/python
LAYOUT_GDS := build/layout/core.gds
LAYOUT_PNG := docs/core_layout.png

layout_need_klayout = @$(PYTHON_EXE) -c "import klayout.db" >/dev/null 2>&1 || \
  { echo "mk/layout.mk: '$(PYTHON_EXE)' cannot import klayout: set PYTHON_EXE to a Python with the klayout module (e.g. /opt/eda/bin/python)" >&2; exit 1; }

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/core.py mk/layout.mk
	$(layout_need_klayout)
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

layout-png: $(LAYOUT_GDS) layout/plot.py
	$(layout_need_klayout)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) $(LAYOUT_PNG)
