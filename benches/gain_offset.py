#!/usr/bin/env python3
"""Trimmed gain across the electrode offset"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier  # noqa: E402

TARGET = 20.0

# Choose the code as the tester does
code = amplifier.tester_code(TARGET)

# Simulate the chosen code at 15 and 25 mV at this supply and temperature
condition = f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"
print(f"simulating code {code} at {condition}")
positive, negative = amplifier.gain_offset("offset_chosen", code)
print(f"gain_offset_positive = {positive:.6g}")
print(f"gain_offset_negative = {negative:.6g}")

# Report the CPU time of every ngspice run
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
