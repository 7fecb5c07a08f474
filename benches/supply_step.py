#!/usr/bin/env python3
"""Supply step bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, spice  # noqa: E402
from cliset.fixture import fixture  # noqa: E402
from cliset.measure import periods_mean  # noqa: E402

# Use the fast solver settings, because the robust ones would need hours for this bench's runs
amplifier.solvers = amplifier.FAST

OFFSET = 20e-3
STEP_AT = 1.0e-3
STOP = 2.5e-3
GAIN = 20.0

# Step toward the middle of the supply range
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
step = 0.1 if vdd <= 1.2 else -0.1
print(f"stepping vdd from {vdd} V by {step:+} V at {STEP_AT * 1e3} ms")


def settled_output(name, supply_step):
    bench = fixture(source="electrode", offset=OFFSET, supply_step=supply_step)
    table = amplifier.transient(name, bench, STOP, {"vdiff": "v(outp)-v(outn)"})
    return periods_mean(table["time"], table["vdiff"], STOP)


# Compare runs that differ only in the step
steady = settled_output("supply_steady", None)
stepped = settled_output("supply_stepped", (STEP_AT, step))
print(f"shift_uv = {(stepped - steady) / GAIN * 1e6:.4g}")
