"""Whole-amplifier runs shared by the command benches"""

import re
from pathlib import Path

from cliset import spice
from cliset.fixture import CHOPPING_STARTS, fixture
from cliset.measure import periods_mean

PHASE_ONE_HOLD = 1.0e-3
# Solver settings
# The kit's switches and flops stop ngspice with 'timestep too small' at clock edges under the
# default trapezoidal settings. Backward Euler with a tight tolerance ran one 3 ms run through, at
# several minutes for each simulated millisecond, but stops most bench runs too. The tightest charge
# and truncation tolerances with a 0.25 us step limit got the function bench through at ff_hot, at
# about three times that cost. A run that stops is tried again with the next setting of its bench's
# list, so the outcome is fixed for a given deck.
ROBUST = [(".option method=gear maxord=1 reltol=1e-4", None)]
PATIENT = ROBUST + [(".option chgtol=1e-16 abstol=1e-13 trtol=1", 0.25e-6)]
FAST = [(".option reltol=1e-3", None)]
solvers = ROBUST
solver = ROBUST[0][0]
NOMINAL_GAIN = 20.0
OUTPUT_COMMON_MODE = 0.45


def deck(body, header=None, top=None):
    """Return a whole deck: corner header, leaf cells, top level and the bench body."""
    return "\n".join(["* cliset bench", header or spice.header(), spice.cells(), top or spice.top(),
                      solver, body])


def simulate(name, body, header=None, top=None, max_step=None):
    """Run a deck with each solver setting in turn until one runs through; return its log.

    body may hold {max_step}, which takes the setting's step limit or the bench's own.
    """
    global solver
    failures = []
    for options, limit in solvers:
        solver = options
        step = min(limit, max_step) if limit and max_step else (limit or max_step or 1e-6)
        try:
            return spice.run(deck(body.replace("{max_step}", f"{step:.6g}"), header, top), name)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            failures.append(f"{options} (step {step:g} s)")
            print(f"{name}: stopped with 'timestep too small' under {options}; trying the next setting")
    raise spice.SimulationError(f"ngspice run {name} stopped with 'timestep too small' under every setting: "
                                + "; ".join(failures))


def transient(name, bench, stop, vectors, max_step=1e-6, header=None, top=None, start=0.0, uic=False):
    """Run a transient and return its table: time and each named vector expression."""
    names = list(vectors)
    lets = "\n".join(f"let {key} = {expression}" for key, expression in vectors.items())
    control = f"""
.control
set wr_singlescale
set wr_vecnames
tran 0.25u {stop:.9g} {start:.9g} {{max_step}}{' uic' if uic else ''}
{lets}
wrdata {name}.dat {' '.join(names)}
.endc
"""
    simulate(name, bench + control, header, top, max_step)
    return spice.read_table(spice.run_folder() / f"{name}.dat")


def read_raw_last(path):
    """Return {node: value} at the last point of an ASCII raw file."""
    text = Path(path).read_text()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise spice.SimulationError(f"{path} is not an ASCII raw file")
    head, values = text.split("\nValues:", 1)
    names = []
    for line in head.split("\nVariables:", 1)[1].strip().split("\n"):
        words = line.split()
        if len(words) >= 3:
            names.append(words[1])
    numbers = values.split()
    points = len(numbers) // (len(names) + 1)
    if points < 1:
        raise spice.SimulationError(f"{path} holds no points")
    last = numbers[(points - 1) * (len(names) + 1):]
    return {name: float(value.split(",")[0]) for name, value in zip(names, last[1:])}


def phase_one_state(name="hold", code=16, header=None, top=None, source="tester"):
    """Chop, stop the clock low, and return .nodeset lines of every node with the logic held in phase 1."""
    bench = fixture(source=source, code=code, clock_stop=PHASE_ONE_HOLD - 0.2e-3)
    control = f"""
.control
tran 0.25u {PHASE_ONE_HOLD:.9g} {PHASE_ONE_HOLD - 2e-6:.9g} {{max_step}}
set filetype=ascii
write {name}.raw
.endc
"""
    simulate(name, bench + control, header, top)
    state = read_raw_last(spice.run_folder() / f"{name}.raw")
    lines = []
    for node, value in state.items():
        match = re.fullmatch(r"v\((.*)\)", node) or re.fullmatch(r"([^()#]+)", node)
        if not match or "#" in node or node == "time" or node.endswith("#branch"):
            continue
        lines.append(f".nodeset v({match.group(1)})={value:.6g}")
    if len(lines) < 20:
        raise spice.SimulationError(f"phase-one state of {name} has only {len(lines)} nodes")
    return "\n".join(lines) + "\n"


def gain_schedule(levels, hold=1.2e-3, first=1.8e-3):
    """Return the differential PWL points and the end time of each level's hold."""
    points, ends, time = [], [], 0.0
    for index, level in enumerate(levels):
        end = first if index == 0 else time + hold
        if index:
            points.append((time + 1e-9, level))
        else:
            points.append((0.0, level))
        points.append((end, level))
        ends.append(end)
        time = end
    return points, ends


def output_levels(name, levels, code=16, source="tester", offset=0.0, header=None, top=None, periods=5,
                  currents=None):
    """Step the input through levels and return the settled differential and common-mode outputs.

    A list given as currents receives the mean differential input current at each level.
    """
    points, ends = gain_schedule(levels)
    bench = fixture(source=source, offset=offset, differential=points, code=code)

    # Start the held low-pass near its first level, so that it settles within the first hold
    expected = NOMINAL_GAIN * (levels[0] + offset) / 2
    bench += f".ic v(outp)={OUTPUT_COMMON_MODE + expected:.6g} v(outn)={OUTPUT_COMMON_MODE - expected:.6g}\n"
    vectors = {"vdiff": "v(outp)-v(outn)", "vcm": "(v(outp)+v(outn))/2-v(vss)",
               "idiff": "(i(vsignalp)-i(vsignaln))/2"}
    table = transient(name, bench, ends[-1], vectors, header=header, top=top)
    time = table["time"]
    differential = [periods_mean(time, table["vdiff"], end, periods) for end in ends]
    common = [periods_mean(time, table["vcm"], end, periods) for end in ends]
    if currents is not None:
        currents.extend(periods_mean(time, table["idiff"], end, periods) for end in ends)
    return differential, common


def gain(name, code=16, header=None, top=None, step=(-5e-3, 5e-3)):
    """Return the gain from two settled input levels."""
    outputs, _ = output_levels(name, list(step), code=code, header=header, top=top)
    return (outputs[1] - outputs[0]) / (step[1] - step[0])


__all__ = ["deck", "simulate", "transient", "phase_one_state", "output_levels", "gain", "CHOPPING_STARTS", "ROBUST", "FAST"]
