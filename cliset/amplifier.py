"""Whole-amplifier runs for the command benches"""

from cliset import measure, spice

# Read +5 mV, then -5 mV after the turn, from the low-pass input at zero load current
GAIN_DECK = """
.include {root}/cells/cliset.spice
.include {root}/benches/fixture.sp
.include {root}/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=15
alterparam code={code}
alterparam signal=5m
alterparam signal_after=-5m
alterparam turn=1.075m
reset
tran 0.25u 1.45m 0 1u
rusage trantime
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-v(outp)+v(outn)
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata {record} lp load rise fall supply
rusage totalcputime
.endc
"""

# Whole half periods before and after the turn
BEFORE = (0.65e-3, 1.05e-3)
AFTER = (1.1e-3, 1.45e-3)


def gain(name, code, header=None):
    """Return the gain at a trim code from +5 and -5 mV at the tester source."""
    record = f"{name}.dat"
    body = GAIN_DECK.format(root=spice.ROOT, code=int(code), record=record)
    deck = "\n".join([f"* Cliset gain at code {code}", header or spice.header(), spice.cells(), body, ".end"])
    spice.run(deck, name)
    columns = spice.read_table(spice.run_folder() / record)
    plus = measure.lowpass_reading(columns, *BEFORE)
    minus = measure.lowpass_reading(columns, *AFTER)
    print(f"{name}: {plus * 1e3:.5g} and {minus * 1e3:.5g} mV", flush=True)
    return measure.gain_between(plus, minus, 10e-3)


def gain_offset(name, code, header=None):
    """Return the gains between +15 and +25 mV and between -15 and -25 mV at a trim code.

    Each run reads one level, then its negative after the turn, so the 15 mV and
    25 mV runs together give both gains.
    """
    deck_body = """
.include {root}/cells/cliset.spice
.include {root}/benches/fixture.sp
.include {root}/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps a few 1e-14 s apart after a clock edge repeat at the default precision
set numdgt=15
alterparam code={code}
alterparam signal={level}m
alterparam signal_after=-{level}m
alterparam turn=1.075m
reset
tran 0.25u 1.45m 0 1u
rusage trantime
let lp = v(xdut.xamp.xpath.xchopout.lpp)-v(xdut.xamp.xpath.xchopout.lpn)
let load = lp-v(outp)+v(outn)
let rise = v(xdut.pass_rise)-v(vss)
let fall = v(xdut.pass_fall)-v(vss)
let supply = v(vdd)-v(vss)
wrdata {record} lp load rise fall supply
rusage totalcputime
.endc
"""
    levels = {}
    for level in (15, 25):
        run = f"{name}_{level}"
        record = f"{run}.dat"
        body = deck_body.format(root=spice.ROOT, code=int(code), level=level, record=record)
        deck = "\n".join([f"* Cliset gain at {level} mV and code {code}", header or spice.header(), spice.cells(),
                          body, ".end"])
        spice.run(deck, run)
        columns = spice.read_table(spice.run_folder() / record)
        levels[level] = (measure.lowpass_reading(columns, *BEFORE), measure.lowpass_reading(columns, *AFTER))
        print(f"{run}: {levels[level][0] * 1e3:.5g} and {levels[level][1] * 1e3:.5g} mV", flush=True)
    positive = measure.gain_between(levels[25][0], levels[15][0], 10e-3)
    negative = measure.gain_between(levels[15][1], levels[25][1], 10e-3)
    return positive, negative
