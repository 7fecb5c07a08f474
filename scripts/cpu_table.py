#!/usr/bin/env python3
"""Bench cost table from a signoff run folder"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


def bench_seconds(folder):
    """Return {bench: (runs, seconds, runs without a time)} from every run folder under folder/spec.

    A deck's run.log holds its ngspice time. A command bench runs ngspice itself
    and keeps a log for each deck beside its run.log, so every log in the folder counts.
    """
    table = defaultdict(lambda: [0, 0.0, 0])
    for log in sorted(Path(folder, "spec").glob("*/**/run.log")):
        bench = log.relative_to(Path(folder, "spec")).parts[0]
        times = [float(found[-1]) for other in sorted(log.parent.glob("*.log"))
                 if (found := ELAPSED.findall(other.read_text(errors="replace")))]
        row = table[bench]
        row[0] += 1
        if times:
            row[1] += sum(times)
        else:
            row[2] += 1
    return {bench: tuple(row) for bench, row in table.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    table = bench_seconds(argv[1])
    if not table:
        print(f"cpu_table: no run logs under {argv[1]}/spec", file=sys.stderr)
        return 1
    print("| bench | runs | ngspice seconds | runs without a time |")
    print("|---|---|---|---|")
    for bench, (runs, seconds, missing) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {bench} | {runs} | {seconds:.0f} | {missing} |")
    total = sum(row[1] for row in table.values())
    print(f"| total | {sum(row[0] for row in table.values())} | {total:.0f} | {sum(row[2] for row in table.values())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
