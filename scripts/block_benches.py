#!/usr/bin/env python3
"""Block testbench runs"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "blocks"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
JOBS = 3

# Each case is (transistors, resistors and capacitors, temperature in C, supply in V).
CASES = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_cold": ("ss", "wcs", 0, 1.08),
    "ff_hot": ("ff", "bcs", 70, 1.32),
    "ss_cold_high": ("ss", "wcs", 0, 1.32),
    "ff_hot_low": ("ff", "bcs", 70, 1.08),
    "ss_cold_bcs": ("ss", "bcs", 0, 1.08),
    "ff_hot_wcs": ("ff", "wcs", 70, 1.32),
}

# The capnet testbench takes its output common mode, reference and gate current from the core's run.
LEVELS = {"vcm": "output_cm", "vref": "vcmref", "igate": "gate_leak_current"}

FIGURE = re.compile(r"^([A-Za-z_][\w.+-]*) = (\S+)$", re.M)
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b|\bfailed\b", re.I | re.M)

# Drop warnings that stop nothing: a failed gmin step is followed by source stepping, and deriv
# reports a local fit that it could not make over unevenly spaced steps and goes on
STEPPING = re.compile(r"^(warning: (dynamic|true) gmin stepping failed|ft_polyfit @ \d+ failed)\s*$", re.I | re.M)


def corner_lines(case):
    """Return the include that sets the models, temperature and supply of a case."""
    process, passive, temp, vdd = CASES[case]
    return "\n".join([
        f"* {case}: {process} transistors, {passive} resistors and capacitors, {temp} C, {vdd} V",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{passive}",
        f".lib cornerCAP.lib cap_{passive}",
        f".lib cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vsup={vdd}",
        "",
    ])


def read_log(text):
    """Return (figures, problem) from an ngspice log; problem is None for a clean run with figures."""
    figures = []
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            return figures, f"figure {name} is not a number ({value})"
        if not math.isfinite(number):
            return figures, f"figure {name} is {value}"
        figures.append((name, number))
    stop = STOPPED.search(STEPPING.sub("", text))
    if stop:
        return figures, f"stopped: {stop.group(0).strip()}"
    if not figures:
        return figures, "printed no figure"
    failures = [number for name, number in figures if name == "failures"]
    if failures and failures[-1] != 0:
        return figures, f"its own checks failed {failures[-1]:g} times"
    return figures, None


def run(case, bench, folder, core=None):
    """Run one testbench copy in the case folder and return (figures, problem)."""
    if core is not None:
        figures, problem = core.result()
        values = dict(figures)
        if problem or any(name not in values for name in LEVELS.values()):
            return [], "no levels from the core testbench"
        # The core prints the current into the gate, the capnet testbench injects the current out of it.
        levels = {key: values[name] for key, name in LEVELS.items()}
        levels["igate"] = -levels["igate"]
        text = " ".join(f"{key}={value:.6g}" for key, value in levels.items())
        (folder / "levels.sp").write_text(f"* levels from the core testbench\n.param {text}\n")

    deck = folder / bench.name
    shutil.copy(bench, deck)
    log = folder / f"{bench.stem}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), SPICE_USERINIT_DIR=str(folder))
    print(f"{case}: running {bench.name}", flush=True)
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                               stderr=subprocess.STDOUT, env=environment)
    figures, problem = read_log(log.read_text(errors="replace"))
    if code != 0 and problem is None:
        problem = f"ngspice exited with {code}"
    print(f"{case}: {bench.stem} {'failed, ' + problem if problem else 'completed'}", flush=True)
    return figures, problem


def main():
    parser = argparse.ArgumentParser(description="Run the block testbenches at the given cases.")
    parser.add_argument("out", type=Path, help="folder for the runs, one subfolder per case")
    parser.add_argument("cases", nargs="+", choices=sorted(CASES))
    parser.add_argument("--bench", action="append", help="run only this testbench (such as core_tb)")
    arguments = parser.parse_args()

    benches = sorted(BENCHES.glob("*_tb.sp"))
    if arguments.bench:
        benches = [bench for bench in benches if bench.stem in arguments.bench]
        if "capnet_tb" in arguments.bench and "core_tb" not in arguments.bench:
            benches += [BENCHES / "core_tb.sp"]
    if not benches:
        sys.exit("block_benches: no testbench to run")

    # Write each case folder
    folders = {}
    for case in arguments.cases:
        folder = (arguments.out / case).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        (folder / "corner.sp").write_text(corner_lines(case))
        folders[case] = folder

    # Start the core runs first, because each capnet run waits for its case's core levels
    jobs = {}
    order = sorted(benches, key=lambda bench: bench.stem != "core_tb")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for bench in order:
            for case in arguments.cases:
                core = jobs.get((case, "core_tb")) if bench.stem == "capnet_tb" else None
                jobs[(case, bench.stem)] = pool.submit(run, case, bench, folders[case], core)

    # Print figures by bench and case
    failed = []
    for bench in benches:
        for case in arguments.cases:
            figures, problem = jobs[(case, bench.stem)].result()
            print(f"\n== {bench.stem} at {case}: {'FAILED, ' + problem if problem else 'completed'}")
            for name, number in figures:
                print(f"  {name} = {number:.6g}")
            if problem:
                failed.append(f"{bench.stem} at {case}: {problem}")

    print()
    if failed:
        print("block_benches: failed runs")
        for line in failed:
            print(f"  {line}")
        sys.exit(1)
    print(f"block_benches: all {len(jobs)} runs completed")


if __name__ == "__main__":
    main()
