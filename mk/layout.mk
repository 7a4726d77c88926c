# Drawn core: Magic script, GDS and picture

LAYOUT_MAGIC ?= magic
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/fe_core.gds

.PHONY: layout layout-png

# GDS and .mag of fe_core, the schematic that LVS compares it with, and the
# leaf netlists that the auto-zero loop bench of signoff/fe_core.toml includes
layout: $(LAYOUT_GDS) build/netlist/fe_core.spice netlists

$(LAYOUT_GDS): layout/fe_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $< $(@D) </dev/null
	@test -s $@ || { echo "layout: Magic wrote no $@"; exit 1; }

# picture for the documents, committed
layout-png: doc/fe_core_layout.png

doc/fe_core_layout.png: $(LAYOUT_GDS) tools/layout_png.py
	$(LAYOUT_PYTHON) tools/layout_png.py $< -o $@
