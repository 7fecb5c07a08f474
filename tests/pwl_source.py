"""The input sources that a stepped-run deck gives, for the stand-ins of ngspice in the gain tests"""

import re


def source_points(deck, source):
    """Return the (time, volts) points that a deck gives one input source."""
    match = re.search(rf"alter @{source}\[pwl\] = \[ ([^\]]+) \]", deck)
    assert match, f"no PWL for {source}"
    values = [float(value) for value in match.group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, moment):
    """Return a PWL source's value at a moment."""
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def deck_source(deck):
    """Return the differential source level of a deck as a function of time."""
    positive, negative = source_points(deck, "vsignalp"), source_points(deck, "vsignaln")
    return lambda moment: level_at(positive, moment) - level_at(negative, moment)
