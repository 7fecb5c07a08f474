#!/usr/bin/env python3
"""Bench cost table from a signoff run folder"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
ANALYSIS = re.compile(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", re.M)
RESET = re.compile(r"^Reset re-loads circuit", re.M)


def transient_seconds(text):
    """Return the CPU seconds of a log's transients, or None if it printed none.

    ngspice prints a transient's time each time a deck asks, counted from the
    start of that transient, and a reset starts the next one, so the largest
    time between resets is that transient's.
    """
    times = [max(float(t) for t in found) for part in RESET.split(text) if (found := ANALYSIS.findall(part))]
    return sum(times) if times else None


def bench_seconds(folder):
    """Return {bench: (runs, CPU seconds, elapsed seconds, runs without a time)} from every run under folder/spec.

    A deck's run.log holds its ngspice times. A command bench runs ngspice itself
    and keeps a log for each deck beside its command.log, so every log in the folder counts.
    CPU seconds are the transients' own times, and a run with no transient counts
    its elapsed time there.
    """
    table = defaultdict(lambda: [0, 0.0, 0.0, 0])
    runs = sorted({log.parent for name in ("run.log", "command.log") for log in Path(folder, "spec").glob(f"*/**/{name}")})
    for run in runs:
        bench = run.relative_to(Path(folder, "spec")).parts[0]
        row = table[bench]
        row[0] += 1
        timed = False
        for log in sorted(run.glob("*.log")):
            text = log.read_text(errors="replace")
            elapsed = [float(t) for t in ELAPSED.findall(text)]
            cpu = transient_seconds(text)
            if elapsed:
                row[2] += elapsed[-1]
            if cpu is not None:
                row[1] += cpu
            elif elapsed:
                row[1] += elapsed[-1]
            timed = timed or bool(elapsed) or cpu is not None
        if not timed:
            row[3] += 1
    return {bench: tuple(row) for bench, row in table.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    table = bench_seconds(argv[1])
    if not table:
        print(f"cpu_table: no run logs under {argv[1]}/spec", file=sys.stderr)
        return 1
    print("| bench | runs | CPU seconds | elapsed seconds | runs without a time |")
    print("|---|---|---|---|---|")
    for bench, (runs, cpu, elapsed, missing) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {bench} | {runs} | {cpu:.0f} | {elapsed:.0f} | {missing} |")
    rows = table.values()
    print(f"| total | {sum(r[0] for r in rows)} | {sum(r[1] for r in rows):.0f} | {sum(r[2] for r in rows):.0f} | {sum(r[3] for r in rows)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
