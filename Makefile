# Cliset build and checks

PDK_ROOT ?= /opt/pdk
BUILD ?= build
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := chop_in capnet ota cmfb chop_out blank
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all netlists logic test pytest signoff demo blocks crossings clean

all: netlists logic

netlists: $(NETLISTS)

# Netlist one leaf; undo_type memory keeps parallel xschem runs from clashing
$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(BUILD)/cells $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

include flow/logic.mk

logic: $(BUILD)/chopgen/chopgen.spice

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
	signoff sim signoff/cliset.toml function --corner tt
	$(PYTHON) scripts/plot_function.py build/signoff/cliset.sim.function/spec/function/tt doc/function_tt.png

# Run every block testbench at tt with plain ngspice
blocks: all
	$(PYTHON) scripts/block_benches.py $(BUILD)/blocks tt

# Run every block testbench at the crossings of the ranges
# ss and ff at the other end's supply, and each with the other end's resistors and capacitors
CROSSINGS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs

crossings: all
	$(PYTHON) scripts/block_benches.py $(BUILD)/crossings $(CROSSINGS)

clean:
	rm -rf $(BUILD)
