#!/usr/bin/env python3
"""Loop stability bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cliset import amplifier, spice  # noqa: E402
from cliset.fixture import fixture  # noqa: E402
from cliset.loop import phase_margin  # noqa: E402

# Keep the DC path through huge inductors and inject through huge capacitors
BREAK = """
lbreakp {returnp} {openp} 1e9
lbreakn {returnn} {openn} 1e9
cinjectp {openp} injectp 1
cinjectn {openn} injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac {sign}0.5
"""
CONTROL = """
.control
ac dec 20 10 100meg
let injected = v({openp}) {combine} v({openn})
let returned = v({returnp}) {combine} v({returnn})
let ratio = -returned / injected
let ratio_real = real(ratio)
let ratio_imag = imag(ratio)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat ratio_real ratio_imag
.endc
"""
LOOPS = {
    "differential": dict(openp="gatep", openn="gaten", returnp="vgp", returnn="vgn", sign="-", combine="-"),
    "common": dict(openp="sensep", openn="sensen", returnp="oap", returnn="oan", sign="", combine="+"),
}


def margin(name, loop, nodesets):
    nets = LOOPS[loop]
    bench = fixture(static=True, loop_break=loop)
    if not nodesets:
        bench = bench.replace("vreset reset_source vss dc {vdd}", "vreset reset_source vss dc 0")
    body = bench + BREAK.format(**nets) + nodesets + CONTROL.format(name=name, **nets)
    spice.run(amplifier.deck(body, top=spice.top(break_loop=loop)), name)
    table = spice.read_table(spice.run_folder() / f"{name}.dat")
    ratio = [complex(real, imaginary) for real, imaginary in zip(table["ratio_real"], table["ratio_imag"])]
    return phase_margin(table["frequency"], ratio)


# Chopping, held in phase 1
state = amplifier.phase_one_state("stability_hold")
for loop, tag in (("differential", "dm"), ("common", "cm")):
    crossing, degrees = margin(f"stability_{tag}", loop, state)
    print(f"unity_{tag}_khz = {crossing / 1e3:.4g}")
    print(f"pm_{tag}_deg = {degrees:.4g}")

# Reset, with the feedback capacitors shorted
crossing, degrees = margin("stability_reset", "differential", "")
print(f"unity_reset_khz = {crossing / 1e3:.4g}")
print(f"pm_reset_deg = {degrees:.4g}")
