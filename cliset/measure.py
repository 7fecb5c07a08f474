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


def cpu_s_per_ms(log, runs, chopping_ms):
    """Return the CPU seconds per chopping millisecond.

    The log holds the transient analysis times of runs that chop for chopping_ms
    after reset, then that of one run through the reset part alone, which is taken
    off each.
    """
    times = ANALYSIS_TIME.findall(log)
    if len(times) != runs + 1:
        raise ValueError(f"expected {runs + 1} transient analysis times in the log, found {len(times)}")
    seconds = [float(t) for t in times]
    _finite(seconds, "analysis times")
    if chopping_ms <= 0:
        raise ValueError("the chopping time must be positive")
    *whole, reset = seconds
    if any(run <= reset for run in whole):
        raise ValueError(f"a whole run must take longer than its reset part alone: {seconds}")
    return sum(run - reset for run in whole) / (runs * chopping_ms)


HALF_PERIOD = CHOPPER_PERIOD / 2


def conducting_means(time, signal, load, conducting, start, stop, half_period=HALF_PERIOD):
    """Return (index, signal mean, load mean) over the conducting samples of each whole half period in [start, stop].

    Each sample is weighted by half the time to its neighbours, and half period k
    runs from k to k + 1 half periods, so that clock edges bound it.
    """
    count = len(time)
    if count < 3 or any(len(column) != count for column in (signal, load, conducting)):
        raise ValueError("time, signal, load and conducting need equal lengths of three samples or more")
    _finite(list(time) + list(signal) + list(load), "samples")
    if any(b < a for a, b in zip(time, time[1:])):
        raise ValueError("time must not decrease")
    if any(not isinstance(flag, bool) for flag in conducting):
        raise ValueError("conducting must hold True or False for every sample")
    # Allow the window's ends a part per million of a half period, for times printed short
    slack = 1e-6 * half_period
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")

    # Weight each sample by its share of the time axis
    edges = [time[0]] + [(a + b) / 2 for a, b in zip(time, time[1:])] + [time[-1]]
    weights = [b - a for a, b in zip(edges, edges[1:])]

    # Average each whole half period inside the window
    first = math.ceil((start - slack) / half_period)
    last = math.floor((stop + slack) / half_period)
    rows = []
    for index in range(first, last):
        begin, end = index * half_period, (index + 1) * half_period
        chosen = [k for k in range(count) if conducting[k] and begin <= time[k] < end]
        total = sum(weights[k] for k in chosen)
        if total <= 0:
            raise ValueError(f"no conducting samples from {begin:g} to {end:g} s")
        rows.append((index,
                     sum(weights[k] * signal[k] for k in chosen) / total,
                     sum(weights[k] * load[k] for k in chosen) / total))
    return rows


def load_line_reading(time, signal, load, conducting, start, stop, half_period=HALF_PERIOD, per_phase=3):
    """Return the low-pass input at zero load current, the level that the low-pass output settles to.

    While its switch conducts, the low-pass input follows the OTA's output less
    the drop of the low-pass current across the OTA's closed-loop output
    resistance (some hundreds of kohm). The half-period means of the input
    against those of the current lie on one straight line for each chopper phase,
    because each phase has its own OTA output and switch, and each line's
    intercept at zero current is that phase's settled level. The reading is the
    mean of the two intercepts.
    """
    rows = conducting_means(time, signal, load, conducting, start, stop, half_period)
    intercepts = []
    for phase in (0, 1):
        points = [(current, level) for index, level, current in rows if index % 2 == phase]
        if len(points) < per_phase:
            raise ValueError(f"chopper phase {phase} has {len(points)} whole half periods, under {per_phase}")
        mean_current = sum(c for c, _ in points) / len(points)
        mean_level = sum(v for _, v in points) / len(points)
        spread = sum((c - mean_current) ** 2 for c, _ in points)
        scale = max(abs(c) for c, _ in points)
        if spread <= len(points) * (1e-9 * scale) ** 2:
            raise ValueError(f"the load current of phase {phase} does not change, so no load line can be fitted")
        slope = sum((c - mean_current) * (v - mean_level) for c, v in points) / spread
        intercepts.append(mean_level - slope * mean_current)
    return sum(intercepts) / 2


# The blanking switch is fully on only with a gate line near the supply (at ss_cold from about 0.95 vdd)
SWITCH_ON = 0.95


def switch_on(columns):
    """Return, for each sample of a low-pass record, whether its blanking switch is fully on."""
    missing = [name for name in ("time", "lp", "load", "rise", "fall", "supply") if name not in columns]
    if missing:
        raise ValueError(f"the low-pass record lacks {', '.join(missing)}")
    return [max(rise, fall) > SWITCH_ON * supply
            for rise, fall, supply in zip(columns["rise"], columns["fall"], columns["supply"])]


def lowpass_reading(columns, start, stop):
    """Return the settled low-pass level from a run's columns time, lp, load, rise, fall and supply."""
    return load_line_reading(columns["time"], columns["lp"], columns["load"], switch_on(columns), start, stop)


def pins_reading(columns, start, stop):
    """Return the plain mean of the input pins' difference over the whole half periods in [start, stop]."""
    if "pins" not in columns:
        raise ValueError("the low-pass record lacks pins")
    time = columns["time"]

    # Take the output reading's half periods, whose ends may lie a part per million outside the run
    slack = 1e-6 * HALF_PERIOD
    begin = math.ceil((start - slack) / HALF_PERIOD) * HALF_PERIOD
    end = math.floor((stop + slack) / HALF_PERIOD) * HALF_PERIOD
    if time[0] - slack <= begin < time[0]:
        begin = time[0]
    if time[-1] < end <= time[-1] + slack:
        end = time[-1]
    return window_mean(time, columns["pins"], begin, end)


def load_line_reach(columns, start, stop):
    """Return the mean conducting level of the last two half periods, from which the load line is carried to zero current."""
    rows = conducting_means(columns["time"], columns["lp"], columns["load"], switch_on(columns), start, stop)
    if len(rows) < 2:
        raise ValueError("two whole half periods are needed")
    return (rows[-1][1] + rows[-2][1]) / 2
