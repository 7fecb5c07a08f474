"""Whole-amplifier runs for the command benches"""

from cliset import spice

GAIN_DECK = """
.include {root}/build/cells/core.spice
.include {root}/cells/cliset.spice
.include {root}/benches/fixture.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset

.control
alterparam code={code}
alterparam signal=5m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_plus avg vdiff from=2.1m to=2.6m
alterparam signal=-5m
reset
tran 0.25u 2.6m 0 1u
let vdiff = v(outp)-v(outn)
meas tran out_minus avg vdiff from=2.1m to=2.6m
let gain = (tran1.out_plus - out_minus) / 10m
print gain
.endc
"""


def gain(name, code, header=None):
    """Return the gain at a trim code from +5 and -5 mV at the tester source."""
    body = GAIN_DECK.format(root=spice.ROOT, code=int(code))
    deck = "\n".join([f"* Cliset gain at code {code}", header or spice.header(), spice.cells(), body, ".end"])
    return spice.printed(spice.run(deck, name), "gain")
