#!/usr/bin/env python3
"""Input pair well tie under substrate bounce"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
TIES = {"source": "substrate_well_source", "vdd": "substrate_well_vdd"}
JOBS = 3
SHIFT = re.compile(r"\bshift_uv\s*=\s*(\S+)")

BENCH = """
[[bench]]
name = "{name}"
deck = "benches/{name}.sp"
minutes = 150
post = "python3 benches/shift.py 5 out_quiet out_early out_late"
"""


def write_config(folder):
    """Write the sign-off configuration with both study benches added."""
    text = (ROOT / "signoff" / "cliset.toml").read_text()
    text += "".join(BENCH.format(name=name) for name in TIES.values())
    config = folder / "cliset.toml"
    config.write_text(text)
    return config


def shift(config, folder, tie, corner):
    """Run one tie at one corner on the schematic and return its shift in uV, or the problem."""
    out = folder / f"{tie}_{corner}"
    print(f"{tie} {corner}: running", flush=True)
    with open(folder / f"{tie}_{corner}.log", "w") as log:
        code = subprocess.call(["signoff", "sim", str(config), TIES[tie], "--corner", corner,
                                "--schematic", "--out", str(out)],
                               cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    found = SHIFT.findall((folder / f"{tie}_{corner}.log").read_text(errors="replace"))
    try:
        result = float(found[-1])
    except (IndexError, ValueError):
        result = f"no figure (signoff sim exited with {code}, see {out})"
    print(f"{tie} {corner}: {result}", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description="Compare the input pair's n-well ties under substrate bounce.")
    parser.add_argument("out", type=Path, help="folder for the runs")
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder)

    # Run both ties at every corner
    cases = [(tie, corner) for corner in CORNERS for tie in TIES]
    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(zip(cases, pool.map(lambda case: shift(config, folder, *case), cases)))

    # Print both ties on one table
    print("\nShift at the input under 400 mVpp of substrate bounce, schematic (uV)")
    print(f"{'corner':10} {'well on source':>16} {'well on vdd':>16}")
    for corner in CORNERS:
        cells = [results[(tie, corner)] for tie in TIES]
        print(f"{corner:10} " + " ".join(f"{c:>16.4g}" if isinstance(c, float) else f"{'failed':>16}" for c in cells))
    problems = [f"{tie} {corner}: {value}" for (tie, corner), value in results.items() if not isinstance(value, float)]
    for problem in problems:
        print(problem)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
