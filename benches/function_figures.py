#!/usr/bin/env python3
"""Gain and output common mode from the function runs"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import common_mode_shift_mv, cpu_s_per_ms, gain_between, lowpass_reading, settled_outputs  # noqa: E402
from cliset.measure import load_line_reach  # noqa: E402
from cliset.spice import printed, read_table  # noqa: E402

ELECTRODE_MOHM = 2 * 51e3 / 1e6
RUNS = 3
READ_FROM = 0.65e-3
READ_TO = 1.05e-3
CHOPPING_MS = 1.05 - 0.6

# Read each differential output from the low-pass input at zero load current
folder = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (folder / "run.log").read_text()
settled = {}
for name in ("plus", "minus"):
    columns = read_table(folder / f"lowpass_{name}.dat")
    settled[f"out_{name}"] = lowpass_reading(columns, READ_FROM, READ_TO)
    last = load_line_reach(columns, READ_FROM, READ_TO)
    print(f"out_{name} = {settled[f'out_{name}']:.6g}")
    print(f"out_{name}_load_line_pct = {100 * (settled[f'out_{name}'] - last) / settled[f'out_{name}']:.3g}")

# Settle the common mode from its window means
windows = settled_outputs(log, ["cm_plus", "cm_minus", "cm_plus25"])
for name, value in windows.items():
    last = printed(log, f"{name}_w3")
    print(f"{name} = {value:.6g}")
    print(f"{name}_remainder_mv = {(value - last) * 1e3:.3g}")
settled.update(windows)

# Report gain at +-5 mV and the common-mode shift at +25 mV
gain = gain_between(settled["out_plus"], settled["out_minus"], 0.01)
print(f"gain = {gain:.6g}")
print(f"cm_output_v = {(settled['cm_plus'] + settled['cm_minus']) / 2:.6g}")
print(f"cm_shift_mv = {common_mode_shift_mv(settled['cm_plus25'], settled['cm_plus'], settled['cm_minus']):.5g}")

# Carry the gain behind the electrodes from the input resistance
resistance = printed(log, "input_resistance_mohm")
print(f"gain_electrode = {gain * resistance / (resistance + ELECTRODE_MOHM):.6g}")

# Report the cost of a chopping millisecond
print(f"cpu_s_per_ms = {cpu_s_per_ms(log, RUNS, CHOPPING_MS):.4g}")
