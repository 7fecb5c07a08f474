"""Whole-amplifier runs for the command benches"""

from cliset import measure, spice

# Windows of whole periods before and after the input turns (see benches/function_offset.sp)
GAIN_DECK = """
.include {root}/cells/cliset.spice
.include {root}/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
alterparam code={code}
alterparam signal=5m
alterparam signal_after=-5m
alterparam turn=1.075m
reset
tran 0.25u 1.45m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus_w1 avg vdiff from=0.75m to=0.85m
meas tran out_plus_w2 avg vdiff from=0.85m to=0.95m
meas tran out_plus_w3 avg vdiff from=0.95m to=1.05m
meas tran out_minus_w1 avg vdiff from=1.15m to=1.25m
meas tran out_minus_w2 avg vdiff from=1.25m to=1.35m
meas tran out_minus_w3 avg vdiff from=1.35m to=1.45m
.endc
"""


def gain(name, code, header=None):
    """Return the gain at a trim code from +5 and -5 mV at the tester source."""
    body = GAIN_DECK.format(root=spice.ROOT, code=int(code))
    deck = "\n".join([f"* Cliset gain at code {code}", header or spice.header(), spice.cells(), body, ".end"])
    settled = measure.settled_outputs(spice.run(deck, name), ["out_plus", "out_minus"])
    return (settled["out_plus"] - settled["out_minus"]) / 10e-3
