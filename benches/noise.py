#!/usr/bin/env python3
"""Noise bench"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, spice  # noqa: E402
from cliset.fixture import fixture  # noqa: E402

BOLTZMANN = 1.380649e-23

# Check that rhigh makes its thermal noise in .noise
log = spice.run("\n".join(["* rhigh thermal noise", spice.header(), """
xsense sense 0 0 rhigh w=0.5u l=100u m=1 b=0
isense 0 sense dc 1n
xquiet quiet 0 0 rhigh w=0.5u l=100u m=1 b=0
cquiet quiet 0 0.1p
iquiet 0 quiet dc 0 ac 1
.control
op
let resistance = v(sense) / 1n
print resistance
noise v(quiet) iquiet lin 1 1k 1k
setplot noise1
let density = onoise_spectrum
print density
.endc
"""]), "noise_rhigh")
resistance = spice.printed(log, "resistance")
density = spice.printed(log, "density")
kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
print(f"rhigh_noise_ratio = {density / math.sqrt(4 * BOLTZMANN * kelvin * resistance):.4g}")

# Hold the logic in phase 1 and take the input-referred density at 10 kHz
nodesets = amplifier.phase_one_state("noise_hold")
bench = fixture(static=True).replace("vsignalp sourcep 0", "vdifferential sourcep sourcen dc 0 ac 1\n*")
bench = bench.replace("vsignaln sourcen 0", "vcommon sourcen 0")
log = spice.run(amplifier.deck(bench + nodesets + """
.control
noise v(outp,outn) vdifferential lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
.endc
"""), "noise_unchopped")
print(f"vn_nv = {spice.printed(log, 'vn_nv'):.4g}")
