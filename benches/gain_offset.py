#!/usr/bin/env python3
"""Trimmed gain across the electrode offset"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, spice, trim  # noqa: E402

TARGET = 20.0

# Read the tester's two end codes at 27 C and 1.2 V on this process
nominal = spice.with_condition(spice.header(), temp=27, vdd=1.2)
gain_code0 = amplifier.gain("trim_code0", 0, header=nominal)
gain_code31 = amplifier.gain("trim_code31", 31, header=nominal)
print(f"gain_code0 = {gain_code0:.6g}")
print(f"gain_code31 = {gain_code31:.6g}")

# Choose the code with the production routine
try:
    code = trim.choose_code(gain_code0, gain_code31, TARGET)
except trim.TrimRangeError as error:
    print(f"note: {error}; the nearest code {error.code} is simulated")
    code = error.code
print(f"trim_code = {code}")

# Simulate the chosen code at 15 and 25 mV at this supply and temperature
condition = f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"
print(f"simulating code {code} at {condition}")
positive, negative = amplifier.gain_offset("offset_chosen", code)
print(f"gain_offset_positive = {positive:.6g}")
print(f"gain_offset_negative = {negative:.6g}")

# Report the CPU time of every ngspice run
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
