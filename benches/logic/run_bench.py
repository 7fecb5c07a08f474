#!/usr/bin/env python3
"""chopgen logic testbench in Icarus"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from cliset import logic  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
BENCH = Path("benches/logic/chopgen_tb.sv")

# The RTL and the netlist that the analog benches simulate run the same bench
MODELS = {
    "rtl": Path("rtl/chopgen.sv"),
    "netlist": Path("build/chopgen/chopgen.v"),
}


def run(command):
    print("logic:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, capture_output=True, text=True)


def simulate(name, model, build):
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{name}.vvp"

    # Compile with the kit's cell models
    # Icarus prints 'sorry' for the kit flops' ifnone paths and drops them, which
    # only removes their zero delays.
    compiled = run(["iverilog", "-g2012", "-o", image, BENCH, model,
                    KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"])
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise RuntimeError(f"iverilog failed on {model}")

    # Run and keep the log
    simulated = run(["vvp", "-n", image])
    log = simulated.stdout + simulated.stderr
    (build / f"{name}.log").write_text(log)
    for line in log.splitlines():
        if " = " not in line:
            print(f"logic: {name}: {line}")
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode} on {model}")
    return logic.bench_counts(log)


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--build", default="build/logic/bench", type=Path)
    options = arguments.parse_args()
    os.chdir(ROOT)

    # Bring the netlist up to date
    made = run(["make", "--no-print-directory", "-s", "chopgen"])
    if made.returncode != 0:
        sys.stdout.write(made.stdout + made.stderr)
        print("logic: error: the netlist could not be built", file=sys.stderr)
        return 1

    totals = {"failures": 0, "reset_unknown": 0}
    try:
        for name, model in MODELS.items():
            counts = simulate(name, model, options.build)
            print(f"logic: {name}: {counts['failures']} failures, "
                  f"{counts['reset_unknown']} outputs unknown after reset", flush=True)
            for key in totals:
                totals[key] += counts[key]
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {totals['failures']}")
    print(f"reset_unknown = {totals['reset_unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
