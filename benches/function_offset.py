#!/usr/bin/env python3
"""Gain with the electrode offset at the input"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier  # noqa: E402

LEVELS = [15e-3, 25e-3, -15e-3, -25e-3]

# Step the tester input across the offset range on both sides
differential, _ = amplifier.output_levels("function_offset", LEVELS)
plus15, plus25, minus15, minus25 = differential
print(f"gain_offset_positive = {(plus25 - plus15) / 10e-3:.6g}")
print(f"gain_offset_negative = {(minus25 - minus15) / -10e-3:.6g}")
