"""Bench fixture around the whole amplifier"""

AGND = 0.20
RESET_RELEASE = 75e-6
CLOCK_PERIOD = 100e-6
CLOCK_FIRST_RISE = 50e-6
CHOPPING_STARTS = 600e-6
EDGE = 20e-9


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def fixture(source="tester", offset=0.0, differential=((0.0, 0.0),), code=16, supply_step=None,
            bounce_delay=None, clock_stop=None, loop_break=None, static=False):
    """Return the SPICE lines of the standard bench around the cliset instance.

    offset is the electrode offset, split as +offset/2 on inp and -offset/2 on inn.
    differential lists (time, volts) points of the differential tester or electrode signal.
    supply_step is (time, volts) for a step of vdd; bounce_delay puts the 1 MHz substrate
    square wave on vss from the start with that delay; clock_stop stops clk low at that time.
    static holds clk low and rst_n high, for an operating point of a state given by .nodeset.
    """
    lines = ["* supplies and substrate"]
    if supply_step is None:
        lines.append("vsupply vdd vss dc {vdd}")
    else:
        at, step = supply_step
        lines.append(f"vsupply vdd vss pwl(0 {{vdd}} {at:.9g} {{vdd}} {at + EDGE:.9g} {{vdd{step:+}}})")
    if bounce_delay is None:
        lines.append("rsub vss 0 200")
    else:
        lines += ["rsub vss 0 200",
                  f"vbounce bounce 0 pulse(-0.2 0.2 {bounce_delay:.9g} {EDGE} {EDGE} {0.5e-6 - EDGE:.9g} 1u)",
                  "rbounce bounce vss 50"]
    lines += ["ibias vdd ibias dc 1u",
              "* clean analog ground",
              f"vagnd agnd_source 0 dc {AGND}",
              "ragnd agnd_source agnd 100",
              "* clock, reset and trim from the logic domain"]
    if static:
        lines.append("vclk clk_source vss dc 0")
    elif clock_stop is None:
        lines.append(f"vclk clk_source vss pulse(0 {{vdd}} {CLOCK_FIRST_RISE:.9g} {EDGE} {EDGE} "
                     f"{CLOCK_PERIOD / 2 - EDGE:.9g} {CLOCK_PERIOD:.9g})")
    else:
        points = [(0, 0)]
        rise = CLOCK_FIRST_RISE
        while rise + CLOCK_PERIOD / 2 <= clock_stop:
            points += [(rise, 0), (rise + EDGE, "vdd"), (rise + CLOCK_PERIOD / 2, "vdd"), (rise + CLOCK_PERIOD / 2 + EDGE, 0)]
            rise += CLOCK_PERIOD
        text = " ".join(f"{t:.9g} {{vdd}}" if v == "vdd" else f"{t:.9g} {v}" for t, v in points)
        lines.append(f"vclk clk_source vss pwl({text})")
    lines.append("rclk clk_source clk 1k")
    if static:
        lines.append("vreset reset_source vss dc {vdd}")
    else:
        lines.append(f"vreset reset_source vss pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + EDGE:.9g} {{vdd}})")
    lines += [
              "rreset reset_source rst_n 1k"]
    for bit in range(5):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_source vss dc {level}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]

    lines.append("* electrodes or tester")
    for side, sign in (("p", 1), ("n", -1)):
        points = [(t, AGND + sign * (offset + v) / 2) for t, v in differential]
        if points[0][0] > 0:
            points.insert(0, (0.0, points[0][1]))
        lines.append(f"vsignal{side} source{side} 0 {pwl(points)}")
        if source == "electrode":
            lines += [f"relectrode{side} source{side} in{side} 51k", f"celectrode{side} source{side} in{side} 47n"]
        elif source == "tester":
            lines.append(f"rtester{side} source{side} in{side} 1k")
        else:
            raise ValueError(f"unknown source {source!r}")

    lines += ["* next stage", "cloadp outp vss 2p", "cloadn outn vss 2p"]
    ports = "inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0"
    extra = {None: "", False: "", "differential": "gatep gaten vgp vgn ", "common": "sensep sensen oap oan "}[loop_break]
    lines.append(f"xdut {extra}{ports} cliset")
    return "\n".join(lines) + "\n"
