#!/usr/bin/env python3
"""Settled outputs and the gain between two levels"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset.measure import settled_outputs  # noqa: E402

# Read the window means that the deck printed
log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
if len(sys.argv) < 2:
    raise SystemExit("usage: settled.py NAME=HIGH,LOW,VOLTS ...")

# Print each gain from its two settled outputs
for argument in sys.argv[1:]:
    name, _, spec = argument.partition("=")
    high, low, volts = spec.split(",")
    settled = settled_outputs(log, [high, low])
    for output in (high, low):
        print(f"{output} = {settled[output]:.6g}")
    print(f"{name} = {(settled[high] - settled[low]) / float(volts):.6g}")
