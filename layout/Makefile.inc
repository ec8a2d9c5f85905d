MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAIN_GDS := $(BUILD)/gds/pa2g45_main.gds

.PHONY: layout

layout: $(MAIN_GDS)

# main_cell.tcl is written by the netlist step together with pa2g45_main.spice
$(MAIN_GDS): $(BUILD)/pa2g45_main.spice layout/main.tcl layout/main_cell.tcl layout/array.tcl \
    layout/rules.tcl layout/draw.tcl layout/rhigh_layers.py lib/talload/core.tcl lib/talload/finger.tcl \
    $(PYTHON_READY)
	@mkdir -p $(BUILD)
	MAIN_CELL=$(BUILD)/main_cell.tcl MAIN_BUILD=$(BUILD) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/main.tcl \
	    </dev/null >$(BUILD)/main.magic.log 2>&1 \
	    || { tail -n 20 $(BUILD)/main.magic.log; rm -f $@; exit 1; }
	$(PYTHON) layout/rhigh_layers.py $@ || { rm -f $@; exit 1; }
