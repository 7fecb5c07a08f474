#!/usr/bin/env python3
"""Phase-one deck run from the reset-state operating point

usage: python3 benches/phase_one_run.py benches/noise.sp

In phase 1 the virtual grounds are held only by the current-limited
pseudo-resistors and the pair's gate current, and ngspice's operating point
from its own first guess fails at some corners (design notes, phase-one
operating point). So this runs the deck's netlist in three steps:

1. With the switch lines held in reset, where the switches tie each virtual
   ground to its output; that operating point converges.
2. In phase 1, from that solution as a .nodeset, with vgp and vgn pulled
   towards the reset level of vcmref by a conductance that a DC sweep takes
   from 1e-4 S down to 1e-16 S, so that they move to their free level in
   steps instead of through gmin stepping, which pulls them to vss.
3. The deck itself, with every node of the last sweep point as a .nodeset,
   except the switch lines and their tie cells. A nodeset is only the first
   guess: ngspice releases it and solves the phase-one circuit as drawn, and
   the deck prints and checks every switch line as before.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import spice  # noqa: E402

# Lines that the two states set apart, which take no first guess
SWITCH_LINES = {"p1", "p1b", "p2", "p2b", "q1", "q1b", "q2", "q2b", "rs", "rsb"}
HOLD = re.compile(r"(?m)^(x\w+ .*) phase_one\s*$")
CORE = re.compile(r"(?m)^\.include \$ROOT/build/cells/core\.spice\s*$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def split_deck(text):
    """Return (netlist, control) of a deck, without its title, its own cell netlist and .end."""
    lines = text.split("\n")[1:]
    body = CORE.sub("* the core comes from signoff", "\n".join(lines)).replace("$ROOT", str(spice.ROOT))
    if ".control" not in body:
        raise SystemExit("phase_one_run: the deck has no control block")
    netlist, control = body.split(".control", 1)
    control = ".control" + re.sub(r"(?m)^\.end\s*$", "", control.split(".endc", 1)[0]) + ".endc\n"
    return netlist, control


def read_ascii_raw(path):
    """Return {name: value} at the last point of an ascii raw file."""
    return read_ascii_points(path)[-1]


def read_ascii_points(path):
    """Return [{name: value}] for every point of an ascii raw file."""
    if not path.exists():
        raise spice.SimulationError(f"missing sweep {path}")
    text = path.read_text()
    match = re.search(r"(?m)^No\. Variables: (\d+)$", text)
    if not match or "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise spice.SimulationError(f"{path} is not an ascii raw file")
    count = int(match.group(1))
    names = [line.split()[1] for line in text.split("\nVariables:\n", 1)[1].split("\n")[:count]]
    words = text.split("\nValues:\n", 1)[1].split()
    if not words or len(words) % (count + 1):
        raise spice.SimulationError(f"{path} holds {len(words)} words, not whole points of {count} values")
    width = count + 1
    return [dict(zip(names, map(float, words[start + 1:start + width]))) for start in range(0, len(words), width)]


def nodesets(solution):
    """Return .nodeset lines for the deck's nodes, leaving out the switch lines, their holds and device nodes."""
    lines = []
    for name, value in solution.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if not match:
            continue
        node = match.group(1)
        if node in SWITCH_LINES or node.startswith(("xhold.", "n.")):
            continue
        lines.append(f".nodeset v({node})={value:.12g}")
    if not lines:
        raise spice.SimulationError("the reset-state operating point holds no node to start from")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip().split("\n")[2])
    deck = Path(sys.argv[1])
    netlist, control = split_deck(deck.read_text())
    if len(HOLD.findall(netlist)) != 1:
        raise SystemExit(f"phase_one_run: {deck} must hold the switch lines with one phase_one instance")
    name = deck.stem

    # The same netlist with the switch lines in reset
    reset = HOLD.sub(r"\1 reset_state", netlist)
    reset_control = f".control\nop\nset filetype=ascii\nwrite {name}_reset.raw all\n.endc\n"
    spice.run("\n".join([f"* {name} in the reset state", spice.header(), spice.cells(), reset, reset_control]),
              f"{name}_reset")
    solution = read_ascii_raw(spice.run_folder() / f"{name}_reset.raw")

    # Phase 1 from there, with each virtual ground pulled towards the reset level of vcmref by a conductance
    # that a DC sweep takes from 1e-4 S down to 1e-16 S, where it carries under 0.1 fA
    prefix = "" if "v(vgp)" in solution else "xamp."
    nodes = {key: f"v({prefix}{key})" for key in ("vgp", "vgn", "vcmref")}
    if any(node not in solution for node in nodes.values()):
        raise spice.SimulationError("the reset-state operating point names no vgp, vgn or vcmref")
    level = solution[nodes["vcmref"]] - solution["v(vss)"]
    pulls = "\n".join([
        "vpull pull 0 dc 4",
        f"vlevel level vss dc {level:.6f}",
        f"bpullp {prefix}vgp vss i = pow(10, -v(pull)) * (v({prefix}vgp) - v(level))",
        f"bpulln {prefix}vgn vss i = pow(10, -v(pull)) * (v({prefix}vgn) - v(level))",
    ])
    sweep_control = f".control\ndc vpull 4 16 0.1\nset filetype=ascii\nwrite {name}_free.raw all\n.endc\n"
    spice.run("\n".join([f"* {name} released from the reset state", spice.header(), spice.cells(), netlist,
                         nodesets(solution), pulls, sweep_control]), f"{name}_free")
    free = read_ascii_raw(spice.run_folder() / f"{name}_free.raw")
    print(f"{name}: vgp and vgn released to {free[nodes['vgp']] - free['v(vss)']:.6g} and "
          f"{free[nodes['vgn']] - free['v(vss)']:.6g} V", flush=True)
    start = nodesets(free)

    # The deck itself, from that first guess
    log = spice.run("\n".join([f"* {name} from the released operating point", spice.header(), spice.cells(),
                               netlist, start, control]), name)
    for line in log.split("\n"):
        if FIGURE.match(line.strip()):
            print(line.strip())
        elif line.startswith(("switch line", "no noise figure", "no margins")):
            print(line)


if __name__ == "__main__":
    main()
