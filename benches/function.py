#!/usr/bin/env python3
"""Function bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, spice  # noqa: E402
from cliset.fixture import fixture  # noqa: E402

LEVELS = [5e-3, -5e-3, 25e-3]

# Allow the slow second solver setting, because this bench carries the main function row
amplifier.solvers = amplifier.PATIENT
ELECTRODE = 51e3

# Step the tester input through +5, -5 and +25 mV
currents = []
differential, common = amplifier.output_levels("function", LEVELS, currents=currents)
plus5, minus5, _ = differential
gain = (plus5 - minus5) / 10e-3
print(f"gain = {gain:.6g}")

# Compare the common mode at full swing with that near zero
common_zero = (common[0] + common[1]) / 2
print(f"cm_output_v = {common_zero:.6g}")
print(f"cm_shift_mv = {(common[2] - common_zero) * 1e3:.6g}")

# Find the chopped input resistance from the input current at +-5 mV
current = currents[0] - currents[1]
if current == 0:
    raise spice.SimulationError("no input current flowed, so the input resistance is unknown")
input_resistance = abs(10e-3 / current)
print(f"input_resistance_mohm = {input_resistance / 1e6:.6g}")
print(f"gain_electrode = {gain * input_resistance / (input_resistance + 2 * ELECTRODE):.6g}")

# Settle vgp and vgn at a DC operating point with the logic held in phase 1
nodesets = amplifier.phase_one_state("function_hold")
log = spice.run(amplifier.deck(fixture(static=True) + nodesets + """
.control
op
print v(xdut.vgp) v(xdut.vgn)
.endc
"""), "function_op")
for node in ("vgp", "vgn"):
    print(f"{node}_v = {spice.printed(log, f'v(xdut.{node})'):.6g}")
