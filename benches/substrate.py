#!/usr/bin/env python3
"""Substrate bounce bench"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, spice  # noqa: E402
from cliset.fixture import fixture  # noqa: E402
from cliset.measure import periods_mean, worst  # noqa: E402

# Use the fast solver settings, because the robust ones would need hours for this bench's runs
amplifier.solvers = amplifier.FAST

OFFSET = 20e-3
STOP = 2.5e-3
GAIN = 20.0
PHASES = (0.0, 250e-9)

parser = argparse.ArgumentParser(description="Output shift from a 1 MHz substrate square wave")
parser.add_argument("--well-on-vdd", action="store_true", help="tie the input pair's n-well to vdd")
args = parser.parse_args()
top = spice.top(well_on_vdd=args.well_on_vdd)
tag = "other_tie" if args.well_on_vdd else "substrate"


def settled_output(name, bounce_delay):
    bench = fixture(source="electrode", offset=OFFSET, bounce_delay=bounce_delay)
    table = amplifier.transient(name, bench, STOP, {"vdiff": "v(outp)-v(outn)"}, max_step=0.1e-6, top=top)
    return periods_mean(table["time"], table["vdiff"], STOP)


# Compare runs that differ only in the bounce
quiet = settled_output(f"{tag}_quiet", None)
shifts = []
for delay in PHASES:
    shift = (settled_output(f"{tag}_bounce_{delay * 1e9:.0f}ns", delay) - quiet) / GAIN
    print(f"shift_{delay * 1e9:.0f}ns_uv = {shift * 1e6:.4g}")
    shifts.append(shift)
print(f"shift_uv = {worst(shifts) * 1e6:.4g}")
