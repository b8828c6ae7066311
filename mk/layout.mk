# Drawn blocks: device cells from the kit's Magic generators, then the klayout.db script

LAYOUT_BUILD := build/layout
LAYOUT_CELLS := giabo_bank giabo_core
LAYOUT_PYTHON ?= $(shell command -v python3 || echo $(PYTHON_EXE))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICE_STAMP := $(LAYOUT_BUILD)/devices/devices.stamp

.PHONY: layout layout-png

layout: $(foreach cell,$(LAYOUT_CELLS),$(LAYOUT_BUILD)/$(cell).gds)

layout-png: $(foreach cell,$(LAYOUT_CELLS),doc/layout_$(cell).png)

# one Magic run writes every device cell that layout/devices.tcl lists, Rs strips by the netlist's lengths
$(DEVICE_STAMP): layout/devices.tcl cells/giabo_core.spice
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > $(@D)/magic.log 2>&1
	touch $@

$(LAYOUT_BUILD)/%.gds: layout/giabo_layout.py $(DEVICE_STAMP)
	$(LAYOUT_PYTHON) layout/giabo_layout.py $* --out $@

doc/layout_%.png: layout/giabo_layout.py $(DEVICE_STAMP)
	$(LAYOUT_PYTHON) layout/giabo_layout.py $* --png $@
