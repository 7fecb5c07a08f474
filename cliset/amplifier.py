"""Whole-amplifier runs for the command benches"""

import re

from cliset import measure, spice, trim

# Read a level, then each next one after a turn, from the low-pass input at zero load current
STEP_DECK = """
.include {root}/cells/cliset.spice
.include {root}/benches/fixture.sp
.include {root}/benches/reset_guess.sp
.include {root}/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps a few 1e-14 s apart after a clock edge repeat at the default precision
set numdgt=15
alterparam code={code}
reset
alter @vsignalp[pwl] = [ {positive} ]
alter @vsignaln[pwl] = [ {negative} ]
tran 0.25u {stop} 0 1u
rusage trantime
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-v(outp)+v(outn)
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
let pins = v(inp)-v(inn)
wrdata {record} lp load rise fall supply pins
rusage totalcputime
.endc
"""

# The first level is read over whole half periods after the start, and each later
# one over the half periods after its turn; a turn takes 20 ns.
FIRST = (0.65e-3, 1.05e-3)
FIRST_TURN = 1.075e-3
STEP = 0.4e-3
SETTLE = 25e-6
EDGE = 20e-9

# The tester's sources sit on the clean analog ground of the fixture
AGND = float(re.search(r"agnd_level=(\S+)", (spice.ROOT / "benches" / "fixture.sp").read_text()).group(1))


def windows(count):
    """Return the reading window of each of count levels."""
    spans = [FIRST]
    for index in range(1, count):
        turn = FIRST_TURN + (index - 1) * STEP
        spans.append((turn + SETTLE, turn + STEP - SETTLE))
    return spans


def source_points(levels_mv, sign):
    """Return the PWL points of one input source, sign +1 for inp and -1 for inn."""
    points = [0.0, AGND + sign * levels_mv[0] * 1e-3 / 2]
    for index in range(1, len(levels_mv)):
        turn = FIRST_TURN + (index - 1) * STEP
        points += [turn, AGND + sign * levels_mv[index - 1] * 1e-3 / 2,
                   turn + EDGE, AGND + sign * levels_mv[index] * 1e-3 / 2]
    return " ".join(f"{value:.12g}" for value in points)


def stepped_run(name, code, levels_mv, header=None):
    """Run the stepped deck through levels_mv at the sources and return its record's columns."""
    if len(levels_mv) < 2:
        raise ValueError("a stepped run needs two levels at least")
    record = f"{name}.dat"
    stop = windows(len(levels_mv))[-1][1]
    body = STEP_DECK.format(root=spice.ROOT, code=int(code), positive=source_points(levels_mv, 1),
                            negative=source_points(levels_mv, -1), stop=f"{stop:.6g}", record=record)
    steps = ", ".join(f"{level:g}" for level in levels_mv)
    deck = "\n".join([f"* Cliset levels {steps} mV at code {code}",
                      header or spice.header(), spice.cells(), body, ".end"])
    spice.run(deck, name)
    return spice.read_table(spice.run_folder() / record)


def stepped_levels(name, code, levels_mv, header=None):
    """Return [(output, pins)] for each level of one stepped run.

    The output is the settled low-pass level, and the pins the plain mean of
    inp - inn over the same half periods.
    """
    columns = stepped_run(name, code, levels_mv, header)
    levels = [(measure.lowpass_reading(columns, *span), measure.pins_reading(columns, *span))
              for span in windows(len(levels_mv))]
    text = ", ".join(f"{out * 1e3:.5g} mV out at {pins * 1e3:.5g} mV" for out, pins in levels)
    print(f"{name}: {text}", flush=True)
    return levels


def gain_across(levels, first, second):
    """Return the gain between two read levels, the change of the output over the change at the pins."""
    (out_first, pins_first), (out_second, pins_second) = levels[first], levels[second]
    return measure.gain_between(out_second, out_first, pins_second - pins_first)


def turned_levels(name, code, before_mv, after_mv, header=None):
    """Return (output before, output after, pins before, pins after) of a run with one turn."""
    (out_before, pins_before), (out_after, pins_after) = stepped_levels(name, code, [before_mv, after_mv], header)
    return out_before, out_after, pins_before, pins_after


def turned_gain(name, code, before_mv, after_mv, header=None):
    """Return the gain across one turned run, the change of the output over the change at the input pins."""
    return gain_across(stepped_levels(name, code, [before_mv, after_mv], header), 0, 1)


def gain(name, code, header=None):
    """Return the gain at a trim code from +5 and -5 mV at the tester source."""
    return turned_gain(name, code, 5, -5, header)


def gain_offset(name, code, header=None):
    """Return the gains between +15 and +25 mV and between -15 and -25 mV at a trim code.

    Each run reads one level, then its negative after the turn, so the 15 mV and
    25 mV runs together give both gains.
    """
    low = turned_levels(f"{name}_15", code, 15, -15, header)
    high = turned_levels(f"{name}_25", code, 25, -25, header)
    positive = measure.gain_between(high[0], low[0], high[2] - low[2])
    negative = measure.gain_between(low[1], high[1], low[3] - high[3])
    return positive, negative


def tester_code(target):
    """Read codes 0 and 31 at 27 C and 1.2 V on this process and return the code the production routine chooses."""
    nominal = spice.with_condition(spice.header(), temp=27, vdd=1.2)
    gain_code0 = gain("trim_code0", 0, header=nominal)
    gain_code31 = gain("trim_code31", 31, header=nominal)
    print(f"gain_code0 = {gain_code0:.6g}")
    print(f"gain_code31 = {gain_code31:.6g}")

    # Choose the code with the production routine
    try:
        code = trim.choose_code(gain_code0, gain_code31, target)
    except trim.TrimRangeError as error:
        print(f"note: {error}; the nearest code {error.code} is simulated")
        code = error.code
    print(f"trim_code = {code}")
    return code
