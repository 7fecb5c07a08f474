# Cliset build and checks

PDK_ROOT ?= /opt/pdk
BUILD ?= build
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := chop_in capnet ota cmfb core chop_out blank
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all netlists logic layout test pytest signoff demo function-plot blocks crossings well-tie gain-trim gain-offset views clean

all: netlists logic layout

netlists: $(NETLISTS)

# Netlist one leaf; undo_type memory keeps parallel xschem runs from clashing
$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(BUILD)/cells $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# The core's netlist holds the OTA and the common-mode feedback under it
$(BUILD)/cells/core.spice: cells/ota.sch cells/ota.sym cells/cmfb.sch cells/cmfb.sym

# Draw the core with the kit's Magic generators
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl layout/markers.py
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; rm -f core.gds; exit 1; }
	@grep '^core:' $(BUILD)/layout/magic.log
	$(PYTHON_EXE) layout/markers.py $@

include flow/logic.mk

logic: $(BUILD)/chopgen/chopgen.spice $(BUILD)/chopgen/chopgen_event.spice

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration whole
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run the whole amplifier at typical and plot its output
demo: all
	signoff sim signoff/cliset.toml function --corner tt --out $(BUILD)/demo
	$(PYTHON) scripts/plot_function.py $(BUILD)/demo/spec/function/tt $(BUILD)/demo/function_tt.png

# Write the committed output plot from a named function run, for example
# make function-plot RUN=build/signoff/cliset/spec/function/tt
function-plot:
	@test -n "$(RUN)" || { echo "name the function run folder with RUN=..."; exit 1; }
	$(PYTHON) scripts/plot_function.py $(RUN) doc/function_tt.png

# Run every block testbench at tt with plain ngspice
blocks: all
	$(PYTHON) scripts/block_benches.py $(BUILD)/blocks tt

# Run the trimmed gain at its twelve points, three corners one after another
gain-trim: all
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/cliset.toml gain_trim --corner $$corner --out $(BUILD)/gain_trim/$$corner || exit 1; \
	done

# Run the gain between 15 and 25 mV of both signs at the twelve trim points
gain-offset: all
	@mkdir -p $(BUILD)/gain_offset
	cat signoff/cliset.toml signoff/gain_offset.bench > $(BUILD)/gain_offset/cliset.toml
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim -j 2 $(BUILD)/gain_offset/cliset.toml gain_offset --corner $$corner --out $(BUILD)/gain_offset/$$corner || exit 1; \
	done

# Compare the logic's two views on gain, one offset sample and the supply step
views: all
	$(PYTHON) scripts/views.py $(BUILD)/views

# Compare the input pair's n-well ties under substrate bounce, on the schematic
well-tie: all
	$(PYTHON) scripts/well_tie.py $(BUILD)/well_tie

# Run every block testbench at the crossings of the ranges
# ss and ff at the other end's supply, and each with the other end's resistors and capacitors
CROSSINGS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs

crossings: all
	$(PYTHON) scripts/block_benches.py $(BUILD)/crossings $(CROSSINGS)

clean:
	rm -rf $(BUILD)
