#!/usr/bin/env python3
"""Start-up settling time"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import CHOPPER_PERIOD, periods_mean, settle_time_extrapolated, settled_series  # noqa: E402
from cliset.spice import read_table  # noqa: E402

# Read the output written by the start-up deck
table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.dat")
time, output = table["time"], table["vdiff"]

# Settle the means of the last three chopper periods
# Steps under 10 uV, a fortieth of a percent of the output, are ripple.
means = [periods_mean(time, output, time[-1] - k * CHOPPER_PERIOD, periods=1) for k in (2, 1, 0)]
final = settled_series(means, floor=1e-5)
if abs(final) < 0.2:
    raise SystemExit(f"start-up: the output reached only {final:.4g} V for 20 mV in, so the amplifier did not start")
print(f"final_v = {final:.5g}")

# Time the entry into 1% of the settled value, carried on where the run ends outside it
tolerance = 0.01 * abs(final)
steps = [b - a for a, b in zip(means, means[1:])]
ratio = steps[1] / steps[0] if steps[0] else 0.0
# A tail within the ripple has no rate of its own, and one chopper period stands in
if 0 < ratio < 1:
    time_constant = CHOPPER_PERIOD / math.log(1 / ratio)
    print(f"tail_ms = {time_constant * 1e3:.4g}")
else:
    time_constant = CHOPPER_PERIOD
print(f"settle_ms = {settle_time_extrapolated(time, output, final, tolerance, time_constant) * 1e3:.4g}")
