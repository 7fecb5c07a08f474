#!/usr/bin/env python3
"""Gain and output common mode from the function runs"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import common_mode_shift_mv, cpu_s_per_ms, gain_between, settled_outputs  # noqa: E402
from cliset.spice import printed  # noqa: E402

ELECTRODE_MOHM = 2 * 51e3 / 1e6
RUNS = 3
RUN_MS = 1.05

# Settle every output that the deck printed as window means
log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
settled = settled_outputs(log, ["out_plus", "out_minus", "cm_plus", "cm_minus", "cm_plus25"])
for name, value in settled.items():
    print(f"{name} = {value:.6g}")

# Report gain at +-5 mV and the common-mode shift at +25 mV
gain = gain_between(settled["out_plus"], settled["out_minus"], 0.01)
print(f"gain = {gain:.6g}")
print(f"cm_output_v = {(settled['cm_plus'] + settled['cm_minus']) / 2:.6g}")
print(f"cm_shift_mv = {common_mode_shift_mv(settled['cm_plus25'], settled['cm_plus'], settled['cm_minus']):.5g}")

# Carry the gain behind the electrodes from the input resistance
resistance = printed(log, "input_resistance_mohm")
print(f"gain_electrode = {gain * resistance / (resistance + ELECTRODE_MOHM):.6g}")

# Report the cost of a simulated millisecond
print(f"cpu_s_per_ms = {cpu_s_per_ms(log, RUNS, RUN_MS):.4g}")
