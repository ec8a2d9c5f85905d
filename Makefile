DESIGN ?= pa2g45
DESIGN_FILE ?= designs/$(DESIGN).tcl
BUILD := build/$(DESIGN)
TALLOAD := tclsh bin/talload

# python of the cross-checks and the post script, with the packages the project imports
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(VENV)/ready
PYTHON_PACKAGES := pytest spicelib==1.6.4

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

.PHONY: all size device netlist ideal sweep layout table test tcltest pytest ringcheck signoff venv study-idle study-cell study-settling study-settling-extracted study-ideal-settling study-convergence study-runtime clean

all: table netlist layout

size: $(BUILD)/network.tcl
device: $(BUILD)/device.tcl
netlist: $(BUILD)/pa2g45_parts.spice $(BUILD)/ideal.spice $(BUILD)/pa2g45_main.spice

# every design key is checked here, so a bad key stops make before the device step's ngspice
$(BUILD)/network.tcl: $(DESIGN_FILE) lib/talload/core.tcl lib/talload/device.tcl lib/talload/finger.tcl lib/talload/bondwire.tcl lib/talload/bench.tcl bin/talload
	$(TALLOAD) check $(DESIGN_FILE)
	$(TALLOAD) size $(DESIGN_FILE) -build $(BUILD)

$(BUILD)/device.tcl: $(BUILD)/network.tcl lib/talload/device.tcl lib/talload/finger.tcl $(wildcard decks/device/*)
	$(TALLOAD) device $(DESIGN_FILE) -build $(BUILD)

$(BUILD)/pa2g45_parts.spice $(BUILD)/ideal.spice $(BUILD)/pa2g45_main.spice &: $(BUILD)/device.tcl designs/$(DESIGN).point.tcl $(wildcard templates/*.spice) lib/talload/netlist.tcl lib/talload/bench.tcl lib/talload/bondwire.tcl lib/talload/sweep.tcl
	$(TALLOAD) netlist $(DESIGN_FILE) -build $(BUILD)

venv: $(PYTHON_READY)

# the system python's own packages stay visible, so a system klayout module serves
$(PYTHON_READY):
	@command -v python3 >/dev/null || { echo "venv: python3 is not installed"; exit 1; }
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV) \
	    || { echo "venv: python3 -m venv failed; Debian ships venv with ensurepip as python3-venv"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	@$(PYTHON) -c 'import klayout.db' 2>/dev/null || { \
	    echo "venv: python3 has no klayout module, so the klayout package goes into $(VENV)"; \
	    $(PYTHON) -m pip install -q --disable-pip-version-check klayout; }
	$(PYTHON) -c 'import numpy, spicelib, pytest, klayout.db'
	touch $@

# closed form with an ideal switch, a fresh folder so that no old raw is read
ideal: netlist $(PYTHON_READY)
	@rm -rf $(BUILD)/ideal
	@mkdir -p $(BUILD)/ideal
	(cd $(BUILD)/ideal && OMP_NUM_THREADS=1 ngspice -b ../ideal.spice > ideal.log 2>&1) || { cat $(BUILD)/ideal/ideal.log; exit 1; }
	$(PYTHON) benches/ideal_check.py $(BUILD)/ideal/ideal.raw $(BUILD)/network.tcl

# main-stage sweep outside CI, its run budget by count; writes the committed
# point, its record doc/main_stage_sweep.md and the table of every point
# $(BUILD)/sweep/points.md
SWEEP_WORKERS ?= 6
SWEEP_RUNS ?= 19500

sweep: $(BUILD)/device.tcl
	$(TALLOAD) sweep $(DESIGN_FILE) -build $(BUILD) -workers $(SWEEP_WORKERS) -runs $(SWEEP_RUNS)

table: $(BUILD)/device.tcl
	@$(TALLOAD) table $(DESIGN_FILE) -build $(BUILD)

-include layout/Makefile.inc

ringcheck: layout $(PYTHON_READY)
	$(PYTHON) rules/guard_ring.py $(BUILD)/gds/pa2g45_main.gds --top pa2g45_main

tcltest:
	tclsh tests/all.tcl

pytest: layout $(PYTHON_READY)
	$(PYTHON) -m pytest -q tests

# pytest runs the guard ring check on the built cell; ringcheck serves the fault
test: all tcltest pytest signoff

# signoff runs the main bench's post script as python3
signoff: all $(PYTHON_READY)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/$(DESIGN).toml

clean:
	rm -rf build

study-idle:
	bash decks/study/run_idle.sh all

study-settling: netlist
	bash decks/study/main_settling.sh

# settling periods of the main bench at tt on signoff's rc decks, after signoff run
study-settling-extracted:
	bash decks/study/main_settling.sh extracted build/signoff/$(DESIGN)/spec

study-ideal-settling: netlist
	bash decks/study/ideal_settling.sh

# main bench by solver and step on signoff's rc netlist, after signoff run
study-convergence: netlist
	bash decks/study/main_convergence.sh build/signoff/$(DESIGN)/netlists/pa2g45_main.spice

# committed and changed benches at tt on signoff's rc netlist, after signoff run
study-runtime: netlist $(PYTHON_READY)
	bash decks/study/bench_runtime.sh build/signoff/$(DESIGN)/spec

# gate impedance, drain capacitance and on-resistance of the schematic and of
# signoff's rc netlist, after signoff run
study-cell:
	@for view in schematic extracted; do \
	    folder=build/study/cell/$$view; mkdir -p $$folder; \
	    case $$view in \
	        schematic) netlist=$(CURDIR)/$(BUILD)/pa2g45_main.spice ;; \
	        extracted) netlist=$(CURDIR)/build/signoff/$(DESIGN)/netlists/pa2g45_main.spice ;; \
	    esac; \
	    test -f $$netlist || { echo "study-cell: $$netlist is missing"; exit 1; }; \
	    cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $$folder/; \
	    sed "s|%NETLIST%|$$netlist|" decks/study/cell_extracted.sp > $$folder/cell.sp; \
	    (cd $$folder && OMP_NUM_THREADS=1 ngspice -b cell.sp > cell.log 2>&1) || { cat $$folder/cell.log; exit 1; }; \
	    printf '%s ' $$view; grep -E '^(gate_|drain_c|ron)' $$folder/cell.log | tr '\n' ' '; echo; \
	    test $$(grep -cE '^(gate_r_off|gate_c_off_pf|gate_r_on|gate_c_on_pf|drain_c_pf|ron) = ' $$folder/cell.log) -eq 6 \
	        || { echo "study-cell: figures missing"; exit 1; }; \
	done
