#!/usr/bin/env python3
"""Input-referred shift from a disturbed and a quiet run"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import input_shift_uv, worst  # noqa: E402
from cliset.spice import printed  # noqa: E402

GAIN = 20.0

# Read the settled outputs that the deck printed
log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
quiet = printed(log, sys.argv[1])
shifts = []
for name in sys.argv[2:]:
    shift = input_shift_uv(printed(log, name), quiet, GAIN)
    print(f"shift_{name}_uv = {shift:.4g}")
    shifts.append(shift)

# Keep the larger shift with its sign
print(f"shift_uv = {worst(shifts):.4g}")
