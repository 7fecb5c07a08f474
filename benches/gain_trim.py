#!/usr/bin/env python3
"""Trimmed gain bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, measure  # noqa: E402

TARGET = 20.0

# Choose the code as the tester does
code = amplifier.tester_code(TARGET)

# Simulate the chosen code at this supply and temperature
condition = f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"
print(f"simulating code {code} at {condition}", flush=True)
# One run steps through the offsets and the small signal, each change 12.5 mV at most
levels = amplifier.stepped_levels("trim_chosen", code, [22.5, 17.5, 5, -5, -17.5, -22.5])
gains = {
    "small": amplifier.gain_across(levels, 2, 3),
    "positive": amplifier.gain_across(levels, 0, 1),
    "negative": amplifier.gain_across(levels, 4, 5),
}
print(f"gain_trimmed = {gains['small']:.6g}")
print(f"gain_offset_positive = {gains['positive']:.6g}")
print(f"gain_offset_negative = {gains['negative']:.6g}")

# Judge the worst error of the three
errors = {case: (value / TARGET - 1) * 100 for case, value in gains.items()}
for case, error in errors.items():
    print(f"error_pct_{case} = {error:.4f}")
print(f"error_pct = {measure.worst(errors.values()):.4f}")
