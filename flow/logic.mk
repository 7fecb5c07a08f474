# chopgen logic build

PDK_ROOT ?= /opt/pdk
BUILD ?= build
PYTHON ?= python3

CHOPGEN_DIR := $(BUILD)/chopgen
CHOPGEN_SOURCES := rtl/chopgen.sv flow/synth.tcl

.PHONY: chopgen

chopgen: $(CHOPGEN_DIR)/chopgen.spice

# Synthesise to kit cells
# Yosys abc hangs with a long TMPDIR or a dumb terminal, so both are set here.
$(CHOPGEN_DIR)/chopgen.v: $(CHOPGEN_SOURCES)
	@mkdir -p $(CHOPGEN_DIR)
	@echo "logic: synthesising $@"
	TMPDIR=/tmp TERM=xterm PDK_ROOT=$(PDK_ROOT) CHOPGEN_SV=rtl/chopgen.sv CHOPGEN_V=$@ \
		yosys -q -l $(CHOPGEN_DIR)/synth.log -c flow/synth.tcl

# Convert the netlist to a SPICE subcircuit
$(CHOPGEN_DIR)/chopgen.spice: $(CHOPGEN_DIR)/chopgen.v flow/netlist_spice.py $(CHOPGEN_SOURCES)
	@echo "logic: writing $@"
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/netlist_spice.py $< $@

.PHONY: logic-bench chopgen-flow

# Run the Icarus testbench on the RTL and on the netlist
logic-bench:
	$(PYTHON) benches/logic/run_bench.py --build $(BUILD)/logic/bench

# Place and route with the stock flow and time both corners
chopgen-flow:
	$(PYTHON) flow/chopgen_flow.py --work $(BUILD)/logic/flow

# Put the flops on XSPICE's event-driven model for the long benches
$(CHOPGEN_DIR)/chopgen_event.spice: $(CHOPGEN_DIR)/chopgen.spice flow/event_view.py
	@echo "logic: writing $@"
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/event_view.py $< $@
