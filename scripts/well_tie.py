#!/usr/bin/env python3
"""Input pair well tie under substrate bounce"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cliset.spice import last_printed  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TIES = {"source": "substrate_well_source", "vdd": "substrate_well_vdd"}
FIGURES = ["shift_uv", "shift_out_early_uv", "shift_out_late_uv"]
JOBS = 2
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)

BENCH = """
[[bench]]
name = "{name}"
deck = "benches/{name}.sp"
minutes = 150
post = "python3 benches/shift.py quiet early late"
"""


def write_config(folder):
    """Write the sign-off configuration with both study benches added."""
    text = (ROOT / "signoff" / "cliset.toml").read_text()
    text += "".join(BENCH.format(name=name) for name in TIES.values())
    config = folder / "cliset.toml"
    config.write_text(text)
    return config


def run_case(config, folder, tie, corner):
    """Run one tie at one corner on the schematic and return its figures, or the problem."""
    print(f"{tie} {corner}: running", flush=True)
    with open(folder / f"{tie}_{corner}.log", "w") as log:
        code = subprocess.call(["signoff", "sim", str(config), TIES[tie], "--corner", corner,
                                "--schematic", "-j", "1", "--out", str(folder / f"{tie}_{corner}")],
                               cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    result = read_case(folder, tie, corner, code)
    print(f"{tie} {corner}: {result}", flush=True)
    return result


def read_case(folder, tie, corner, code):
    """Return the figures of one finished case, or the problem."""
    run = folder / f"{tie}_{corner}" / "spec" / TIES[tie] / corner

    # Read the shifts from the post script and the time from ngspice
    post = run / "post.log"
    text = post.read_text(errors="replace") if post.exists() else ""
    figures = {name: last_printed(text, name) for name in FIGURES}
    log = run / "run.log"
    found = ELAPSED.findall(log.read_text(errors="replace")) if log.exists() else []
    figures["seconds"] = float(found[-1]) if found else None

    missing = [name for name, value in figures.items() if value is None]
    if missing or code != 0:
        return f"signoff sim exited with {code}, missing {', '.join(missing) or 'nothing'} (see {run})"
    return figures


def cell(result, name, form):
    return f"{result[name]:{form}}" if isinstance(result, dict) else "failed"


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
        results = dict(zip(cases, pool.map(lambda case: run_case(config, folder, *case), cases)))

    # Print the larger shift of each tie
    print("\nShift at the input under 400 mVpp of substrate bounce, schematic, event-driven flops (uV)")
    print(f"{'corner':10} {'well on source':>16} {'well on vdd':>16}")
    for corner in CORNERS:
        print(f"{corner:10} " + " ".join(f"{cell(results[(tie, corner)], 'shift_uv', '.4g'):>16}" for tie in TIES))

    # Print both bounce phases and the run times
    print(f"\n{'tie':8} {'corner':10} {'early (uV)':>12} {'late (uV)':>12} {'ngspice (s)':>12}")
    for corner in CORNERS:
        for tie in TIES:
            result = results[(tie, corner)]
            print(f"{tie:8} {corner:10} {cell(result, 'shift_out_early_uv', '.4g'):>12} "
                  f"{cell(result, 'shift_out_late_uv', '.4g'):>12} {cell(result, 'seconds', '.0f'):>12}")

    problems = [f"{tie} {corner}: {value}" for (tie, corner), value in results.items() if not isinstance(value, dict)]
    for problem in problems:
        print(problem)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
