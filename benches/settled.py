#!/usr/bin/env python3
"""Settled outputs and the gain between two levels"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import gain_between, load_line_reach, lowpass_reading  # noqa: E402
from cliset.spice import read_table  # noqa: E402

USAGE = "usage: settled.py NAME=RECORD:FROM:TO,RECORD:FROM:TO,VOLTS ... (times in ms)"


def reading(folder, level):
    """Read a low-pass record over a window given as RECORD:FROM:TO in ms."""
    record, start, stop = level.split(":")
    columns = read_table(folder / f"{record}.dat")
    window = (float(start) * 1e-3, float(stop) * 1e-3)
    settled = lowpass_reading(columns, *window)
    reach = 100 * (settled - load_line_reach(columns, *window)) / settled
    print(f"{record}_{start}_{stop} = {settled:.6g} (load line carried {reach:.3g}%)")
    return settled


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
if len(sys.argv) < 2:
    raise SystemExit(USAGE)

# Print each gain from its two settled outputs
for argument in sys.argv[1:]:
    name, _, spec = argument.partition("=")
    try:
        high, low, volts = spec.split(",")
    except ValueError:
        raise SystemExit(f"{argument!r}: {USAGE}") from None
    print(f"{name} = {gain_between(reading(folder, high), reading(folder, low), float(volts)):.6g}")
