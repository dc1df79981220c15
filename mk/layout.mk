# Drawn core: GDS from the Magic script, the schematic it is matched against, and a picture

LAYOUT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LAYOUT_BUILD := $(LAYOUT_ROOT)/build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SPICE := $(addprefix $(LAYOUT_ROOT)/spice/,lunro_core.spice lunro_pair.spice lunro_ring.spice)

.PHONY: layout layout-gds layout-png

layout: $(LAYOUT_BUILD)/lunro_core.gds $(LAYOUT_BUILD)/lunro_core.spice $(LAYOUT_BUILD)/lunro_core_extracted.spice

layout-png: $(LAYOUT_ROOT)/doc/lunro_core_layout.png

# the drawn GDS alone, which a planted layout fault rebuilds before its LVS
layout-gds: $(LAYOUT_BUILD)/lunro_core.gds $(LAYOUT_BUILD)/lunro_core.spice

# Magic writes its own files into the working directory, so it runs from the build folder.
$(LAYOUT_BUILD)/lunro_core.gds: $(LAYOUT_ROOT)/layout/lunro_core.tcl
	mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && LAYOUT_DIR=$(LAYOUT_BUILD) magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) \
		$(LAYOUT_ROOT)/layout/lunro_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@! grep -E '^lunro_core: no room|^Error' $(LAYOUT_BUILD)/magic.log
	test -f $@

# the core's schematic with its children, for LVS and the netlist of the cell
$(LAYOUT_BUILD)/lunro_core.spice: $(LAYOUT_SPICE)
	mkdir -p $(LAYOUT_BUILD)
	cat $^ > $@

$(LAYOUT_ROOT)/doc/lunro_core_layout.png: $(LAYOUT_BUILD)/lunro_core.gds $(LAYOUT_ROOT)/layout/lunro_core_png.py
	cd $(LAYOUT_ROOT) && GDS=$< PNG=$@ klayout -zz -r layout/lunro_core_png.py

# Magic's extraction with each transistor's fingers merged, the netlist the benches simulate
$(LAYOUT_BUILD)/lunro_core_extracted.spice: $(LAYOUT_BUILD)/lunro_core.gds $(LAYOUT_BUILD)/lunro_core.spice $(LAYOUT_ROOT)/scripts/merge_fingers.py
	cd $(LAYOUT_ROOT) && signoff extract layout/lunro_core_extract.toml lunro_core
	cd $(LAYOUT_ROOT) && python3 scripts/merge_fingers.py build/extracted/lunro_core.spice --output $@
