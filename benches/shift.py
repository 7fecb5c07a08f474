#!/usr/bin/env python3
"""Input-referred shift from a disturbed and a quiet run"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import input_shift_uv, load_line_reach, lowpass_reading, worst  # noqa: E402
from cliset.spice import read_table  # noqa: E402

GAIN = 20.0
READ_FROM = 0.75e-3
READ_TO = 1.05e-3

if len(sys.argv) < 3:
    raise SystemExit("usage: shift.py QUIET DISTURBED ...")
folder = Path(os.environ.get("SIGNOFF_DIR", "."))

# Read each run from the low-pass input at zero load current
settled = {}
for name in sys.argv[1:]:
    columns = read_table(folder / f"lowpass_{name}.dat")
    settled[name] = lowpass_reading(columns, READ_FROM, READ_TO)
    carried = (settled[name] - load_line_reach(columns, READ_FROM, READ_TO)) / GAIN * 1e6
    print(f"out_{name} = {settled[name]:.6g}")
    print(f"load_line_{name}_uv = {carried:.4g}")

# Keep the larger shift with its sign
quiet = settled[sys.argv[1]]
shifts = []
for name in sys.argv[2:]:
    shift = input_shift_uv(settled[name], quiet, GAIN)
    print(f"shift_out_{name}_uv = {shift:.4g}")
    shifts.append(shift)
print(f"shift_uv = {worst(shifts):.4g}")
