MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SWITCH_GDS := $(BUILD)/gds/pa2g45_switch.gds

.PHONY: layout

layout: $(SWITCH_GDS)

$(SWITCH_GDS): $(BUILD)/device.tcl layout/switch.tcl layout/switch_cell.tcl layout/draw.tcl \
    lib/talload/core.tcl lib/talload/finger.tcl
	@mkdir -p $(BUILD)
	SWITCH_DEVICE=$(BUILD)/device.tcl SWITCH_BUILD=$(BUILD) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/switch.tcl \
	    </dev/null >$(BUILD)/switch.magic.log 2>&1 \
	    || { tail -n 20 $(BUILD)/switch.magic.log; exit 1; }
