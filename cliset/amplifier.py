"""Whole-amplifier runs shared by the command benches"""

import re
from pathlib import Path

from cliset import spice
from cliset.fixture import CHOPPING_STARTS, fixture
from cliset.measure import periods_mean

PHASE_ONE_HOLD = 1.0e-3
CONTROL_OPTIONS = ""
NOMINAL_GAIN = 20.0
OUTPUT_COMMON_MODE = 0.45


def deck(body, header=None, top=None):
    """Return a whole deck: corner header, leaf cells, top level and the bench body."""
    return "\n".join(["* cliset bench", header or spice.header(), spice.cells(), top or spice.top(),
                      CONTROL_OPTIONS, body])


def transient(name, bench, stop, vectors, max_step=1e-6, header=None, top=None, start=0.0, uic=False):
    """Run a transient and return its table: time and each named vector expression."""
    names = list(vectors)
    lets = "\n".join(f"let {key} = {expression}" for key, expression in vectors.items())
    control = f"""
.control
set wr_singlescale
set wr_vecnames
tran {max_step / 4:.6g} {stop:.9g} {start:.9g} {max_step:.6g}{' uic' if uic else ''}
{lets}
wrdata {name}.dat {' '.join(names)}
.endc
"""
    spice.run(deck(bench + control, header, top), name)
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
tran 0.25u {PHASE_ONE_HOLD:.9g} {PHASE_ONE_HOLD - 2e-6:.9g} 1u
set filetype=ascii
write {name}.raw
.endc
"""
    spice.run(deck(bench + control, header, top), name)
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


def output_levels(name, levels, code=16, source="tester", offset=0.0, header=None, top=None, periods=5):
    """Step the input through levels and return the settled differential and common-mode outputs."""
    points, ends = gain_schedule(levels)
    bench = fixture(source=source, offset=offset, differential=points, code=code)

    # Start the held low-pass near its first level, so that it settles within the first hold
    expected = NOMINAL_GAIN * (levels[0] + offset) / 2
    bench += f".ic v(outp)={OUTPUT_COMMON_MODE + expected:.6g} v(outn)={OUTPUT_COMMON_MODE - expected:.6g}\n"
    table = transient(name, bench, ends[-1], {"vdiff": "v(outp)-v(outn)", "vcm": "(v(outp)+v(outn))/2-v(vss)"},
                      header=header, top=top)
    time = table["time"]
    differential = [periods_mean(time, table["vdiff"], end, periods) for end in ends]
    common = [periods_mean(time, table["vcm"], end, periods) for end in ends]
    return differential, common


def gain(name, code=16, header=None, top=None, step=(-5e-3, 5e-3)):
    """Return the gain from two settled input levels."""
    outputs, _ = output_levels(name, list(step), code=code, header=header, top=top)
    return (outputs[1] - outputs[0]) / (step[1] - step[0])


__all__ = ["deck", "transient", "phase_one_state", "output_levels", "gain", "CHOPPING_STARTS"]
