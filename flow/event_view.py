#!/usr/bin/env python3
"""chopgen with event-driven flops"""

import re
import sys

import netlist_spice

FLOP = "sg13g2_dfrbpq_1"
PINS = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
EVENT = "chopgen_flop"

# Clock to output delay and output edge, from the kit's typical Liberty at a light load
CLOCK_TO_Q = "200p"
EDGE = "100p"

FLOP_MODEL = f"""
* {FLOP} as an XSPICE flop
* Inputs switch at half the supply, seen from VSS. The output is a level of
* 0 or 1 V scaled to the supply, so it follows a stepped or bounced supply.
* Event nodes need names of their own, because node names ignore case and
* reset_b would be the pin RESET_B.
.subckt {EVENT} Q CLK D RESET_B VDD VSS
.model {FLOP}_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
ainputs [%vd(CLK VSS) %vd(D VSS) %vd(RESET_B VSS)] [clock_event data_event reset_event] {FLOP}_in
aflop data_event clock_event null ~reset_event state state_b {FLOP}_state
.model {FLOP}_state d_dff(clk_delay={CLOCK_TO_Q} reset_delay={CLOCK_TO_Q} ic=0)
aoutput [state] [level] {FLOP}_out
.model {FLOP}_out dac_bridge(out_low=0 out_high=1 t_rise={EDGE} t_fall={EDGE})
bq Q VSS v = v(level) * v(VDD, VSS)
.ends {EVENT}
"""


class ViewError(Exception):
    pass


def event_view(text, top, name):
    """Rename the subcircuit and put every flop on the event-driven model."""
    header = re.compile(rf"(?m)^\.subckt {re.escape(top)} ")
    if not header.search(text):
        raise ViewError(f"no .subckt {top} in the netlist")
    text = header.sub(f".subckt {name} ", text[header.search(text).start():])
    if not re.search(rf"(?m) {FLOP}$", text):
        raise ViewError(f"the netlist holds no {FLOP}")
    text, flops = re.subn(rf"(?m)^(X\S+(?: \S+){{{len(PINS)}}}) {FLOP}$", rf"\1 {EVENT}", text)
    if re.search(rf"(?m) {FLOP}$", text):
        raise ViewError(f"a {FLOP} instance with an unexpected pin count is left")
    return text, flops


def main():
    parser = netlist_spice.arguments(__doc__, "netlist", "chopgen on kit cells, from netlist_spice.py")
    parser.add_argument("--name", default="chopgen_event", help="name of the subcircuit written")
    options = parser.parse_args()

    try:
        print(f"event_view: reading {options.netlist}")
        pins = netlist_spice.read_kit_pins(options.cells).get(FLOP)
        if pins != PINS:
            raise ViewError(f"{FLOP} pins are {pins}, expected {PINS}")
        with open(options.netlist) as handle:
            text, flops = event_view(handle.read(), options.top, options.name)
    except (ViewError, netlist_spice.NetlistError, OSError) as error:
        print(f"event_view: error: {error}", file=sys.stderr)
        return 1

    # Write the view
    title = f"* {options.name}: {options.top} with its {flops} flops event-driven (written by flow/event_view.py)\n"
    with open(options.spice, "w") as handle:
        handle.write(title + text.rstrip() + "\n" + FLOP_MODEL)
    print(f"event_view: wrote {options.spice} ({flops} flops event-driven)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
