#!/usr/bin/env python3
"""Input-referred shift from a disturbed and a quiet run"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import input_shift_uv, settled_outputs, worst  # noqa: E402

GAIN = 20.0

# Settle each run's output from the window means that the deck printed
if len(sys.argv) < 4:
    raise SystemExit("usage: shift.py WINDOWS QUIET DISTURBED ...")
windows = int(sys.argv[1])
log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
settled = settled_outputs(log, sys.argv[2:], windows)
quiet = settled[sys.argv[2]]
print(f"{sys.argv[2]} = {quiet:.6g}")

# Keep the larger shift with its sign
shifts = []
for name in sys.argv[3:]:
    shift = input_shift_uv(settled[name], quiet, GAIN)
    print(f"{name} = {settled[name]:.6g}")
    print(f"shift_{name}_uv = {shift:.4g}")
    shifts.append(shift)
print(f"shift_uv = {worst(shifts):.4g}")
