#!/usr/bin/env python3
"""Trimmed gain bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier  # noqa: E402

TARGET = 20.0

# Choose the code as the tester does
code = amplifier.tester_code(TARGET)

# Simulate the chosen code at this supply and temperature
condition = f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"
print(f"simulating code {code} at {condition}")
trimmed = amplifier.gain("trim_chosen", code)
print(f"gain_trimmed = {trimmed:.6g}")
print(f"error_pct = {(trimmed / TARGET - 1) * 100:.4f}")
