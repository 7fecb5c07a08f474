#!/usr/bin/env python3
"""Start-up settling time"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import periods_mean, settle_time  # noqa: E402
from cliset.spice import read_table  # noqa: E402

# Read the output written by the start-up deck
table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.dat")
time, output = table["time"], table["vdiff"]

# Settle to 1% of the mean over the last chopper period
final = periods_mean(time, output, time[-1], periods=1)
if abs(final) < 0.2:
    raise SystemExit(f"start-up: the output reached only {final:.4g} V for 20 mV in, so the amplifier did not start")
print(f"final_v = {final:.5g}")
print(f"settle_ms = {settle_time(time, output, final, 0.01 * abs(final)) * 1e3:.4g}")
