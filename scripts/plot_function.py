#!/usr/bin/env python3
"""Plot of the function bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cliset.spice import read_table  # noqa: E402

if len(sys.argv) != 3:
    raise SystemExit("usage: plot_function.py RUN_FOLDER OUTPUT.png")
folder, output = Path(sys.argv[1]), Path(sys.argv[2])

# Read the stepped-input run
table = read_table(folder / "function.dat")
time_ms = [t * 1e3 for t in table["time"]]

# Plot differential and common-mode output
figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
top.plot(time_ms, table["vdiff"], linewidth=0.8)
top.set_ylabel("outp - outn (V)")
top.grid(True, alpha=0.3)
bottom.plot(time_ms, table["vcm"], linewidth=0.8, color="tab:orange")
bottom.set_ylabel("common mode (V)")
bottom.set_xlabel("time (ms)")
bottom.grid(True, alpha=0.3)
figure.suptitle(f"Cliset function bench, +25 mV from the tester, chopping from 0.6 ms ({folder.name})", fontsize=9)
figure.tight_layout()
output.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(output)
print(f"wrote {output}")
