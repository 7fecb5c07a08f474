#!/usr/bin/env python3
"""Input offset from the settled output and the electrode drop"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import electrode_rest_uv, settled_outputs  # noqa: E402
from cliset.spice import printed  # noqa: E402

GAIN = 20.0
ELECTRODE_TIME_CONSTANT = 51e3 * 47e-9
DROP_SPAN = 0.2e-3

# Output ripple under which the windows are taken as settled, 0.1 uV at the input
RIPPLE = 2e-6

# Read the settled output and the drop's change between the first and last period
log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
output = settled_outputs(log, ["vout"], floor=RIPPLE)["vout"]
rest = electrode_rest_uv(printed(log, "electrode_start"), printed(log, "electrode_end"), DROP_SPAN, ELECTRODE_TIME_CONSTANT)

# Refer the output to the input and add what the drop still changes
read = output / GAIN * 1e6
print(f"vos_read_uv = {read:.5g}")
print(f"electrode_rest_uv = {rest:.5g}")
print(f"vos_uv = {read + rest:.5g}")
