#!/usr/bin/env python3
"""Start-up bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier  # noqa: E402
from cliset.fixture import fixture  # noqa: E402
from cliset.measure import periods_mean, settle_time  # noqa: E402

# Use the fast solver settings, because the robust ones would need hours for this bench's runs
amplifier.solvers = amplifier.FAST

STOP = 15e-3
RAMP = 10e-6

# Ramp the supply from zero with no operating point
bench = fixture(differential=[(0.0, 20e-3)]).replace("vsupply vdd vss dc {vdd}",
                                                    f"vsupply vdd vss pwl(0 0 {RAMP:.9g} {{vdd}})")
table = amplifier.transient("startup", bench, STOP, {"vdiff": "v(outp)-v(outn)"}, max_step=2e-6, uic=True)

# Settle to 1% of the value at the end
final = periods_mean(table["time"], table["vdiff"], STOP, periods=1)
if abs(final) < 0.2:
    raise SystemExit(f"start-up: the output reached only {final:.4g} V for 20 mV in, so the amplifier did not start")
settled = settle_time(table["time"], table["vdiff"], final, 0.01 * abs(final))
print(f"final_v = {final:.5g}")
print(f"settle_ms = {settled * 1e3:.4g}")
