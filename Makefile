DESIGN ?= pa2g45
DESIGN_FILE ?= designs/$(DESIGN).tcl
BUILD := build/$(DESIGN)
TALLOAD := tclsh bin/talload
PYTHON ?= python3

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

.PHONY: all size device netlist ideal sweep layout table test tcltest pytest ringcheck signoff study-idle study-ron study-sizings study-settling study-ideal-settling study-convergence clean

all: table netlist layout

size: $(BUILD)/network.tcl
device: $(BUILD)/device.tcl
netlist: $(BUILD)/pa2g45_switch.spice $(BUILD)/pa2g45_parts.spice $(BUILD)/ideal.spice $(BUILD)/pa2g45_main.spice

# every design key is checked here, so a bad key stops make before the device step's ngspice
$(BUILD)/network.tcl: $(DESIGN_FILE) lib/talload/core.tcl lib/talload/device.tcl lib/talload/finger.tcl lib/talload/bondwire.tcl lib/talload/bench.tcl bin/talload
	$(TALLOAD) check $(DESIGN_FILE)
	$(TALLOAD) size $(DESIGN_FILE) -build $(BUILD)

$(BUILD)/device.tcl: $(BUILD)/network.tcl lib/talload/device.tcl lib/talload/finger.tcl $(wildcard decks/device/*)
	$(TALLOAD) device designs/$(DESIGN).tcl

$(BUILD)/pa2g45_switch.spice $(BUILD)/pa2g45_parts.spice $(BUILD)/ideal.spice $(BUILD)/pa2g45_main.spice &: $(BUILD)/device.tcl designs/$(DESIGN).point.tcl $(wildcard templates/*.spice) lib/talload/netlist.tcl lib/talload/bench.tcl lib/talload/bondwire.tcl lib/talload/sweep.tcl
	$(TALLOAD) netlist designs/$(DESIGN).tcl

# closed form with an ideal switch, a fresh folder so that no old raw is read
ideal: netlist
	@rm -rf $(BUILD)/ideal
	@mkdir -p $(BUILD)/ideal
	(cd $(BUILD)/ideal && OMP_NUM_THREADS=1 ngspice -b ../ideal.spice > ideal.log 2>&1) || { cat $(BUILD)/ideal/ideal.log; exit 1; }
	$(PYTHON) benches/ideal_check.py $(BUILD)/ideal/ideal.raw $(BUILD)/network.tcl

# main-stage sweep outside CI, its run budget by count; writes the committed
# point and doc/main_stage_sweep.md
SWEEP_WORKERS ?= 6
SWEEP_RUNS ?= 8000

sweep: $(BUILD)/device.tcl
	$(TALLOAD) sweep designs/$(DESIGN).tcl -workers $(SWEEP_WORKERS) -runs $(SWEEP_RUNS)

table: $(BUILD)/device.tcl
	@$(TALLOAD) table designs/$(DESIGN).tcl

-include layout/Makefile.inc

ringcheck: layout
	$(PYTHON) rules/guard_ring.py $(BUILD)/gds/pa2g45_switch.gds --top pa2g45_switch

tcltest:
	tclsh tests/all.tcl

pytest: layout
	$(PYTHON) -m pytest -q tests

# pytest runs the guard ring check on the built cell; ringcheck serves the fault
test: all tcltest pytest signoff

signoff: all
	signoff run signoff/$(DESIGN).toml

clean:
	rm -rf build

study-idle:
	bash decks/study/run_idle.sh all

study-sizings:
	bash decks/study/other_sizings.sh

study-settling: netlist
	bash decks/study/main_settling.sh

study-ideal-settling: netlist
	bash decks/study/ideal_settling.sh

# main bench by solver and step on signoff's rc netlist, after signoff run
study-convergence: netlist
	bash decks/study/main_convergence.sh build/signoff/$(DESIGN)/netlists/pa2g45_switch.spice

# on-resistance of the schematic and of signoff's rc netlist, after signoff run
study-ron:
	@for view in schematic extracted; do \
	    folder=build/study/ron/$$view; mkdir -p $$folder; \
	    case $$view in \
	        schematic) netlist=$(CURDIR)/$(BUILD)/pa2g45_switch.spice ;; \
	        extracted) netlist=$(CURDIR)/build/signoff/$(DESIGN)/netlists/pa2g45_switch.spice ;; \
	    esac; \
	    test -f $$netlist || { echo "study-ron: $$netlist is missing"; exit 1; }; \
	    cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $$folder/; \
	    sed "s|%NETLIST%|$$netlist|" decks/study/ron_extracted.sp > $$folder/ron.sp; \
	    (cd $$folder && OMP_NUM_THREADS=1 ngspice -b ron.sp > ron.log 2>&1) || { cat $$folder/ron.log; exit 1; }; \
	    printf '%s ' $$view; grep -E '^ron(_vgs_1v2)? = ' $$folder/ron.log | tr '\n' ' '; echo; \
	    test $$(grep -cE '^ron(_vgs_1v2)? = ' $$folder/ron.log) -eq 2 || { echo "study-ron: figures missing"; exit 1; }; \
	done
