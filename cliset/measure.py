"""Waveform measures"""

import bisect
import re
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
    """Return the value that three consecutive window means of a first-order settling approach."""
    return settled_series([first, second, third], largest_ratio)


def settled_series(means, largest_ratio=0.9, floor=0.0):
    """Return the value that consecutive window means of a first-order settling approach.

    The low-pass at the output settles as one exponential once chopping runs, so the
    means over equal whole-period windows form a geometric sequence towards the final
    value. The ratio is fitted to every step between windows, and Aitken's extrapolation
    from the last step gives the final value (for three windows, Aitken's formula itself).
    Where every step is within floor, the output has settled into its ripple and the last
    mean is returned.
    """
    values = list(means)
    if len(values) < 3:
        raise ValueError(f"at least three window means are needed: {values}")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise ValueError(f"window means must be finite numbers: {values}")
    steps = [b - a for a, b in zip(values, values[1:])]
    scale = max(abs(v) for v in values)
    if all(abs(step) <= max(1e-12 * scale, floor) for step in steps):
        return values[-1]
    earlier = steps[:-1]
    if not any(earlier):
        raise ValueError(f"not a settling sequence: {values}")
    ratio = sum(a * b for a, b in zip(earlier, steps[1:])) / sum(a * a for a in earlier)
    if not 0 <= ratio <= largest_ratio:
        raise ValueError(f"not a settling sequence (ratio {ratio:.3g}): {values}")
    return values[-1] + steps[-1] * ratio / (1 - ratio)


def electrode_rest_uv(drop_start, drop_end, span, time_constant):
    """Return the change, in uV, that an electrode drop still makes after a window.

    The drop across an electrode settles as one exponential, so its remaining change is
    its slope over the window times the time constant. The drop subtracts from the input.
    """
    values = [drop_start, drop_end, span, time_constant]
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise ValueError(f"drops, span and time constant must be finite numbers: {values}")
    if span <= 0 or time_constant <= 0:
        raise ValueError(f"the span and the time constant must be positive: {span}, {time_constant}")
    return -(drop_end - drop_start) / span * time_constant * 1e6


def settle_time_extrapolated(time, value, final, tolerance, time_constant):
    """Return when the waveform last lies outside final +- tolerance, carried past the run's end.

    Where the run ends outside the band, the output is taken to settle on as one exponential
    of the given time constant from its last value, and the time of entering the band is returned.
    """
    if time_constant <= 0:
        raise ValueError("the time constant must be positive")
    settled = settle_time(time, value, final, tolerance)
    remaining = abs(value[-1] - final)
    if remaining <= tolerance:
        return settled
    return time[-1] + time_constant * math.log(remaining / tolerance)


def settled_outputs(log, names, windows=3, floor=0.0):
    """Return the settled value of each name from its window means name_w1, name_w2 and on, printed in a log."""
    from cliset.spice import printed

    return {name: settled_series([printed(log, f"{name}_w{k}") for k in range(1, windows + 1)], floor=floor)
            for name in names}


def _finite(values, what):
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise ValueError(f"{what} must be finite numbers: {values}")


def gain_between(high, low, volts):
    """Return the gain from the outputs at two input levels volts apart."""
    _finite([high, low, volts], "outputs and step")
    if volts == 0:
        raise ValueError("the two input levels must differ")
    return (high - low) / volts


def common_mode_shift_mv(full_swing, plus, minus):
    """Return, in mV, how far the output common mode at full swing lies from its mean at the two small levels."""
    _finite([full_swing, plus, minus], "common-mode levels")
    return (full_swing - (plus + minus) / 2) * 1e3


ANALYSIS_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)", re.M)


def cpu_s_per_ms(log, runs, simulated_ms):
    """Return the CPU seconds per simulated millisecond from the transient analysis times that ngspice printed."""
    times = ANALYSIS_TIME.findall(log)
    if len(times) != runs:
        raise ValueError(f"expected {runs} transient analysis times in the log, found {len(times)}")
    seconds = [float(t) for t in times]
    _finite(seconds, "analysis times")
    if simulated_ms <= 0:
        raise ValueError("the simulated time must be positive")
    return sum(seconds) / (runs * simulated_ms)
