#!/usr/bin/env python3
"""chopgen through the stock OpenROAD flow"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cliset import logic  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARIES = FLOW_HOME / "platforms/ihp-sg13g2/lib"
CORNERS = {
    "slow": LIBRARIES / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARIES / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PERIOD_NS = 100_000.0
SEED = 1


def run(command, log, environment=None, directory=None):
    print("flow:", " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True,
                                env=environment, cwd=directory)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail))
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--work", default="build/logic/flow", help="flow work folder")
    arguments.add_argument("--cores", default=os.environ.get("NUM_CORES", "2"))
    options = arguments.parse_args()
    os.chdir(ROOT)

    # Start from an empty work folder
    work = Path(options.work).resolve()
    subprocess.run(["rm", "-rf", str(work)], check=True)
    work.mkdir(parents=True)
    netlist = Path("build/chopgen/chopgen.v").resolve()
    flow = Path("flow/orfs").resolve()
    results = work / "results/ihp-sg13g2/chopgen/base"
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm", NUM_CORES=str(options.cores),
                       OR_SEED=str(SEED), CHOPGEN_NETLIST=str(netlist), CHOPGEN_FLOW=str(flow))

    try:
        # Build the netlist that the analog benches simulate
        run(["make", "--no-print-directory", "chopgen"], work / "netlist.log")

        # Place and route it
        run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={flow / 'config.mk'}"],
            work / "flow.log", environment, work)

        # Time the routed block at each corner alone
        setup = {}
        hold = {}
        listing = None
        for corner, library in CORNERS.items():
            report = run(["openroad", "-exit", "-no_init", "-no_splash", flow / "timing.tcl"],
                         work / f"timing_{corner}.log",
                         dict(environment, CHOPGEN_LIB=str(library), CHOPGEN_RESULTS=str(results)))
            setup[corner] = logic.worst_slack(report, "max")
            hold[corner] = logic.worst_slack(report, "min")
            listing = report
            print(f"flow: {corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

        # Check that the layout holds the netlist's cells, all on the supplies
        placed, unpowered = logic.placed_cells(listing)
        synthesised = logic.netlist_cells(netlist.read_text())
        if placed != synthesised:
            extra = sorted(set(placed) - set(synthesised))
            lost = sorted(set(synthesised) - set(placed))
            raise RuntimeError(f"the layout's cells differ from the netlist (added {extra[:5]}, lost {lost[:5]})")
        if unpowered:
            raise RuntimeError(f"{unpowered} supply pins are unconnected in the layout")
        print(f"flow: the layout holds the netlist's {len(placed)} cells, all on VDD and VSS")

        # Read the router's violations
        violations = logic.route_violations((work / "logs/ihp-sg13g2/chopgen/base/5_2_route.json").read_text())
        setup_slack = logic.lowest(setup.values(), PERIOD_NS)
        hold_slack = logic.lowest(hold.values(), PERIOD_NS)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
