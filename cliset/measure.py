"""Waveform measures"""

import bisect
import math

CHOPPER_PERIOD = 100e-6


def window_mean(time, value, start, stop):
    """Return the time average of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise ValueError(f"empty window {start} to {stop}")
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("a waveform needs matching time and value lists of two points or more")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    if any(b < a for a, b in zip(time, time[1:])):
        raise ValueError("time must not decrease")

    def right_limit(moment):
        index = bisect.bisect_right(time, moment)
        if time[index - 1] == moment:
            return value[index - 1]
        return interpolate(index, moment)

    def left_limit(moment):
        index = bisect.bisect_left(time, moment)
        if time[index] == moment:
            return value[index]
        return interpolate(index, moment)

    def interpolate(index, moment):
        t0, t1 = time[index - 1], time[index]
        return value[index - 1] + (value[index] - value[index - 1]) * (moment - t0) / (t1 - t0)

    points = [(start, right_limit(start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, left_limit(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    result = area / (stop - start)
    if not math.isfinite(result):
        raise ValueError("the waveform holds a value that is not finite")
    return result


def periods_mean(time, value, stop, periods=5, period=CHOPPER_PERIOD):
    """Return the mean over the whole chopper periods that end at stop."""
    if periods < 1:
        raise ValueError("at least one period is needed")
    return window_mean(time, value, stop - periods * period, stop)


def worst(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    if any(not math.isfinite(v) for v in values):
        raise ValueError(f"not every value is finite: {values}")
    return max(values, key=abs)


def input_shift_uv(disturbed, quiet, gain):
    """Return the input-referred shift in uV between a disturbed and a quiet settled output."""
    values = [disturbed, quiet, gain]
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise ValueError(f"outputs and gain must be finite numbers: {values}")
    if gain <= 0:
        raise ValueError(f"the gain must be positive: {gain}")
    return (disturbed - quiet) / gain * 1e6


def settle_time(time, value, final, tolerance):
    """Return the last time the waveform lies outside final +- tolerance (0 if it never does)."""
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    last = time[0]
    outside = False
    for t, v in zip(time, value):
        if abs(v - final) > tolerance:
            last, outside = t, True
    return last if outside else time[0]


def settled_value(first, second, third, largest_ratio=0.9):
    """Return the value that three consecutive window means of a first-order settling approach.

    The low-pass at the output settles as one exponential once chopping runs, so the
    means over equal whole-period windows form a geometric sequence towards the final
    value, and Aitken's extrapolation gives that value from three of them.
    """
    values = [first, second, third]
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise ValueError(f"window means must be finite numbers: {values}")
    step_in = second - first
    step_out = third - second
    scale = max(abs(v) for v in values)
    if abs(step_in) <= 1e-12 * scale and abs(step_out) <= 1e-12 * scale:
        return third
    if step_in == 0:
        raise ValueError(f"not a settling sequence: {values}")
    ratio = step_out / step_in
    if not 0 <= ratio <= largest_ratio:
        raise ValueError(f"not a settling sequence (ratio {ratio:.3g}): {values}")
    return third + step_out * ratio / (1 - ratio)


def settled_outputs(log, names):
    """Return the settled value of each name from its window means name_w1 to name_w3 printed in a log."""
    from cliset.spice import printed

    return {name: settled_value(*(printed(log, f"{name}_w{k}") for k in (1, 2, 3))) for name in names}
