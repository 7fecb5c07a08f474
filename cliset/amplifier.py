"""Whole-amplifier runs for the command benches"""

from cliset import measure, spice, trim

# Read one level, then its negative after the turn, from the low-pass input at zero load current
TURN_DECK = """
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

# Whole half periods before and after the turn
BEFORE = (0.65e-3, 1.05e-3)
AFTER = (1.1e-3, 1.45e-3)


def turned_levels(name, code, level_mv, header=None):
    """Return the settled outputs at +level_mv and, after the turn, at -level_mv."""
    record = f"{name}.dat"
    body = TURN_DECK.format(root=spice.ROOT, code=int(code), level=level_mv, record=record)
    deck = "\n".join([f"* Cliset gain at {level_mv} mV and code {code}", header or spice.header(), spice.cells(),
                      body, ".end"])
    spice.run(deck, name)
    columns = spice.read_table(spice.run_folder() / record)
    plus = measure.lowpass_reading(columns, *BEFORE)
    minus = measure.lowpass_reading(columns, *AFTER)
    print(f"{name}: {plus * 1e3:.5g} and {minus * 1e3:.5g} mV", flush=True)
    return plus, minus


def gain(name, code, header=None):
    """Return the gain at a trim code from +5 and -5 mV at the tester source."""
    plus, minus = turned_levels(name, code, 5, header)
    return measure.gain_between(plus, minus, 10e-3)


def gain_offset(name, code, header=None):
    """Return the gains between +15 and +25 mV and between -15 and -25 mV at a trim code.

    Each run reads one level, then its negative after the turn, so the 15 mV and
    25 mV runs together give both gains.
    """
    low = turned_levels(f"{name}_15", code, 15, header)
    high = turned_levels(f"{name}_25", code, 25, header)
    positive = measure.gain_between(high[0], low[0], 10e-3)
    negative = measure.gain_between(low[1], high[1], 10e-3)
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
