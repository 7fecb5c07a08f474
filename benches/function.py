#!/usr/bin/env python3
"""Function bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, spice  # noqa: E402
from cliset.fixture import fixture  # noqa: E402
from cliset.measure import worst  # noqa: E402

LEVELS = [5e-3, -5e-3, 15e-3, 25e-3, -15e-3, -25e-3]
ELECTRODE = 51e3

# Step the tester input through the gain levels
differential, common = amplifier.output_levels("function", LEVELS)
plus5, minus5, plus15, plus25, minus15, minus25 = differential
gain = (plus5 - minus5) / 10e-3
gain_offset_positive = (plus25 - plus15) / 10e-3
gain_offset_negative = (minus25 - minus15) / -10e-3

# Compare the common mode at full swing with that near zero
common_zero = (common[0] + common[1]) / 2
cm_shift = worst([common[3] - common_zero, common[5] - common_zero])

print(f"gain = {gain:.6g}")
print(f"gain_offset_positive = {gain_offset_positive:.6g}")
print(f"gain_offset_negative = {gain_offset_negative:.6g}")
print(f"cm_output_v = {common_zero:.6g}")
print(f"cm_shift_mv = {cm_shift * 1e3:.6g}")

# Find the chopped input resistance from the mean input current at +-5 mV
resistance_log = spice.run(amplifier.deck(fixture(differential=[(0, 5e-3)]) + """
.control
tran 0.25u 1.5m 0 1u
meas tran ip avg i(vsignalp) from=1.0m to=1.5m
meas tran in avg i(vsignaln) from=1.0m to=1.5m
print ip in
.endc
"""), "function_input")
current = (spice.printed(resistance_log, "ip") - spice.printed(resistance_log, "in")) / 2
if current == 0:
    raise spice.SimulationError("no input current flowed, so the input resistance is unknown")
input_resistance = abs(5e-3 / current)
print(f"input_resistance_mohm = {input_resistance / 1e6:.6g}")
print(f"gain_electrode = {gain * input_resistance / (input_resistance + 2 * ELECTRODE):.6g}")

# Settle vgp and vgn at a DC operating point with the logic held in phase 1
nodesets = amplifier.phase_one_state("function_hold")
log = spice.run(amplifier.deck(fixture(static=True) + nodesets + """
.control
op
print v(xdut.vgp) v(xdut.vgn) v(xdut.oap) v(xdut.oan)
.endc
"""), "function_op")
for node in ("vgp", "vgn"):
    print(f"{node}_v = {spice.printed(log, f'v(xdut.{node})'):.6g}")
