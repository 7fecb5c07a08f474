"""Bench measures"""

import math

import pytest

from cliset import measure, spice


def ramp(stop=1e-3, points=1001):
    time = [stop * i / (points - 1) for i in range(points)]
    return time, [2.0 * t / stop for t in time]


def test_window_mean_of_a_ramp():
    time, value = ramp()
    assert measure.window_mean(time, value, 0.0, 1e-3) == pytest.approx(1.0, rel=1e-9)
    assert measure.window_mean(time, value, 0.5e-3, 1e-3) == pytest.approx(1.5, rel=1e-9)


def test_window_mean_of_a_square_wave_over_whole_periods():
    # One period high at 1 V, then low at 0 V, with sharp edges
    time = [0, 50e-6, 50e-6, 100e-6, 100e-6, 150e-6, 150e-6, 200e-6]
    value = [1, 1, 0, 0, 1, 1, 0, 0]
    assert measure.periods_mean(time, value, 200e-6, periods=2) == pytest.approx(0.5)
    assert measure.window_mean(time, value, 0, 50e-6) == pytest.approx(1.0)
    assert measure.window_mean(time, value, 50e-6, 100e-6) == pytest.approx(0.0)


def test_window_mean_rejects_bad_input():
    time, value = ramp()
    with pytest.raises(ValueError, match="outside"):
        measure.window_mean(time, value, 0.0, 2e-3)
    with pytest.raises(ValueError, match="empty"):
        measure.window_mean(time, value, 0.5e-3, 0.5e-3)
    with pytest.raises(ValueError, match="matching"):
        measure.window_mean(time, value[:-1], 0.0, 1e-3)
    with pytest.raises(ValueError, match="decrease"):
        measure.window_mean([0, 2, 1, 3], [0, 0, 0, 0], 0, 3)
    with pytest.raises(ValueError, match="finite"):
        measure.window_mean([0, 1, 2], [0, math.nan, 0], 0, 2)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([3e-6, -5e-6]) == -5e-6
    assert measure.worst([-5e-6, 3e-6]) == -5e-6
    assert measure.worst([5e-6, -3e-6]) == 5e-6
    assert measure.worst([-3e-6, 5e-6]) == 5e-6
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, math.nan])


def test_input_shift_in_both_orders_and_signs():
    assert measure.input_shift_uv(0.4002, 0.4, 20.0) == pytest.approx(10.0)
    assert measure.input_shift_uv(0.4, 0.4002, 20.0) == pytest.approx(-10.0)
    assert measure.input_shift_uv(-0.3998, -0.4, 20.0) == pytest.approx(10.0)
    # A gain of 10 doubles the input-referred shift
    assert measure.input_shift_uv(0.4002, 0.4, 10.0) == pytest.approx(20.0)


def test_input_shift_rejects_garbled_input():
    for bad in ((math.nan, 0.4, 20.0), (0.4, None, 20.0), (0.4, 0.4, 0.0), ("0.4", 0.4, 20.0), (True, 0.4, 20.0)):
        with pytest.raises(ValueError):
            measure.input_shift_uv(*bad)


def test_settle_time_of_an_exponential():
    tau = 1e-3
    time = [i * 1e-5 for i in range(1501)]
    value = [1 - math.exp(-t / tau) for t in time]
    settled = measure.settle_time(time, value, 1.0, 0.01)
    assert settled == pytest.approx(tau * math.log(100), abs=2e-5)
    # A falling edge settles at the same time
    falling = [-v for v in value]
    assert measure.settle_time(time, falling, -1.0, 0.01) == pytest.approx(settled)
    with pytest.raises(ValueError):
        measure.settle_time(time, value, 1.0, 0)


def test_read_table_and_garbled_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time vdiff\n 0 1.5\n 1e-6 2.5\n")
    table = spice.read_table(good)
    assert table["time"] == [0, 1e-6]
    assert table["vdiff"] == [1.5, 2.5]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time vdiff\n 0 1.5\n 1e-6 nan-ish\n")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time vdiff\n 0\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(short)
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_table(tmp_path / "absent.dat")


def test_printed_values():
    log = "vn_nv = 4.5e+01\nother = 2\nvn_nv = 5.0e+01\n"
    assert spice.printed(log, "vn_nv") == 50.0
    with pytest.raises(spice.SimulationError, match="no value"):
        spice.printed(log, "missing")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.printed("x = abc\n", "x")


def test_settled_value_of_an_exponential():
    # Window means of 1 - 0.5 * 0.6**k settle to 1
    assert measure.settled_value(0.5, 0.7, 0.82) == pytest.approx(1.0, rel=1e-12)
    # Falling towards 1 from above, and the negative mirror image
    assert measure.settled_value(1.5, 1.3, 1.18) == pytest.approx(1.0, rel=1e-12)
    assert measure.settled_value(-0.5, -0.7, -0.82) == pytest.approx(-1.0, rel=1e-12)
    # A factor of two in the remaining step is visible
    assert measure.settled_value(0.5, 0.75, 0.875) == pytest.approx(1.0, rel=1e-12)
    assert measure.settled_value(0.5, 0.75, 0.875) != pytest.approx(0.9375, rel=1e-3)


def test_settled_value_of_a_settled_sequence():
    assert measure.settled_value(0.25, 0.25, 0.25) == 0.25
    assert measure.settled_value(0.0, 0.0, 0.0) == 0.0


def test_settled_value_rejects_what_does_not_settle():
    with pytest.raises(ValueError, match="settling"):
        measure.settled_value(1.0, 2.0, 4.0)
    with pytest.raises(ValueError, match="settling"):
        measure.settled_value(1.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="settling"):
        measure.settled_value(1.0, 1.0, 1.5)
    with pytest.raises(ValueError, match="settling"):
        measure.settled_value(0.0, 0.5, 0.98)


def test_settled_value_rejects_garbled_input():
    with pytest.raises(ValueError, match="finite"):
        measure.settled_value(0.5, float("nan"), 0.82)
    with pytest.raises(ValueError, match="finite"):
        measure.settled_value(0.5, "0.7", 0.82)
    with pytest.raises(ValueError, match="finite"):
        measure.settled_value(True, 0.7, 0.82)


def test_settled_outputs_from_a_log():
    log = "out_plus_w1 = 0.5\nout_plus_w2 = 0.7\nout_plus_w3 = 0.82\nout_minus_w1 = -0.5\nout_minus_w2 = -0.7\nout_minus_w3 = -0.82\n"
    settled = measure.settled_outputs(log, ["out_plus", "out_minus"])
    assert settled["out_plus"] == pytest.approx(1.0)
    assert settled["out_minus"] == pytest.approx(-1.0)
    with pytest.raises(spice.SimulationError, match="no value"):
        measure.settled_outputs(log.replace("out_plus_w2", "out_pluz_w2"), ["out_plus"])
    with pytest.raises(spice.SimulationError, match="not a number"):
        measure.settled_outputs(log.replace("= 0.7", "= garbled"), ["out_plus"])


def test_settled_series_of_five_windows():
    # Window means of 1 - 0.5 * 0.6**k settle to 1, rising and falling, in both signs
    rising = [1 - 0.5 * 0.6 ** k for k in range(5)]
    assert measure.settled_series(rising) == pytest.approx(1.0, rel=1e-12)
    assert measure.settled_series([2 - v for v in rising]) == pytest.approx(1.0, rel=1e-12)
    assert measure.settled_series([-v for v in rising]) == pytest.approx(-1.0, rel=1e-12)
    # A ratio of 0.3 against 0.6 is not confused
    fast = [1 - 0.5 * 0.3 ** k for k in range(5)]
    assert measure.settled_series(fast) == pytest.approx(1.0, rel=1e-12)
    assert measure.settled_series(rising[:3]) == measure.settled_value(*rising[:3])


def test_settled_series_rejects_short_and_garbled_input():
    with pytest.raises(ValueError, match="three"):
        measure.settled_series([0.5, 0.7])
    with pytest.raises(ValueError, match="finite"):
        measure.settled_series([0.5, 0.7, float("inf"), 0.9])
    with pytest.raises(ValueError, match="settling"):
        measure.settled_series([1.0, 2.0, 4.0, 8.0, 16.0])


def test_settled_outputs_of_five_windows():
    log = "".join(f"out_quiet_w{k + 1} = {1 - 0.5 * 0.6 ** k}\n" for k in range(5))
    assert measure.settled_outputs(log, ["out_quiet"], 5)["out_quiet"] == pytest.approx(1.0)
    with pytest.raises(spice.SimulationError, match="no value"):
        measure.settled_outputs(log.replace("out_quiet_w5", "out_quiet_w6"), ["out_quiet"], 5)


def test_electrode_rest_in_both_directions():
    # A drop rising 1 uV over 0.2 ms with 2.4 ms left to settle still takes 12 uV off the input
    assert measure.electrode_rest_uv(0.0, 1e-6, 0.2e-3, 2.4e-3) == pytest.approx(-12.0)
    assert measure.electrode_rest_uv(1e-6, 0.0, 0.2e-3, 2.4e-3) == pytest.approx(12.0)
    assert measure.electrode_rest_uv(-3e-6, -1e-6, 0.2e-3, 1.2e-3) == pytest.approx(-12.0)
    with pytest.raises(ValueError, match="positive"):
        measure.electrode_rest_uv(0.0, 1e-6, 0.0, 2.4e-3)
    with pytest.raises(ValueError, match="finite"):
        measure.electrode_rest_uv(0.0, "1e-6", 0.2e-3, 2.4e-3)


def test_settle_time_carried_past_the_run():
    time = [k * 1e-5 for k in range(301)]
    tau = 0.5e-3
    value = [1 - math.exp(-t / tau) for t in time]
    # Inside the run the last time outside 1% is returned as read
    inside = measure.settle_time_extrapolated(time, value, 1.0, 0.01, tau)
    assert inside == pytest.approx(tau * math.log(100), abs=1e-5)
    # Past the run the exponential is carried on to the band
    outside = measure.settle_time_extrapolated(time, value, 1.0, 0.001, tau)
    assert outside == pytest.approx(tau * math.log(1000), rel=1e-9)
    assert outside > time[-1]
    with pytest.raises(ValueError, match="positive"):
        measure.settle_time_extrapolated(time, value, 1.0, 0.01, 0.0)


def test_gain_and_common_mode_shift():
    assert measure.gain_between(0.1, -0.1, 0.01) == pytest.approx(20.0)
    assert measure.gain_between(-0.1, 0.1, 0.01) == pytest.approx(-20.0)
    assert measure.gain_between(0.1, 0.05, 0.005) == pytest.approx(10.0)
    with pytest.raises(ValueError, match="differ"):
        measure.gain_between(0.1, -0.1, 0)
    with pytest.raises(ValueError, match="finite"):
        measure.gain_between(float("nan"), -0.1, 0.01)
    assert measure.common_mode_shift_mv(0.52, 0.50, 0.51) == pytest.approx(15.0)
    assert measure.common_mode_shift_mv(0.50, 0.52, 0.51) == pytest.approx(-15.0)
    with pytest.raises(ValueError, match="finite"):
        measure.common_mode_shift_mv(None, 0.5, 0.5)


def test_settled_series_within_its_ripple():
    # Steps within the floor are ripple, and the last mean stands
    assert measure.settled_series([4.53e-8, 4.61e-8, 3.99e-8], floor=2e-6) == 3.99e-8
    assert measure.settled_series([-4.53e-8, -4.61e-8, -3.99e-8], floor=2e-6) == -3.99e-8
    with pytest.raises(ValueError, match="settling"):
        measure.settled_series([4.53e-8, 4.61e-8, 3.99e-8])
    # A step larger than the floor is still judged
    with pytest.raises(ValueError, match="settling"):
        measure.settled_series([0.0, 3e-6, 0.0], floor=2e-6)


LOG = ("tran\nTransient analysis time = 30.5\nx\nTransient analysis time = 31.0\n"
       "Transient analysis time = 10.5 \n")


def test_cpu_per_millisecond():
    # Runs of 20 and 20.5 s beyond the reset part's 10.5 s, 0.5 ms of chopping each
    assert measure.cpu_s_per_ms(LOG, 2, 0.5) == pytest.approx(40.5)


def test_cpu_per_millisecond_counts_runs():
    with pytest.raises(ValueError):
        measure.cpu_s_per_ms(LOG, 3, 0.5)
    with pytest.raises(ValueError):
        measure.cpu_s_per_ms("Transient analysis time = slow\n", 1, 1.0)
    with pytest.raises(ValueError):
        measure.cpu_s_per_ms(LOG, 2, 0.0)
    # A whole run shorter than the reset part alone is a garbled log
    with pytest.raises(ValueError, match="longer"):
        measure.cpu_s_per_ms(LOG.replace("30.5", "9.5"), 2, 0.5)


def load_line_run(level=0.1, split=2e-4, resistance=0.14, first=13, last=21):
    """Samples of a low-pass input that sits on one load line per chopper phase."""
    time, signal, load, conducting = [], [], [], []
    for index in range(first, last):
        current = 0.08 * math.exp(-(index - first) / 3)
        offset = split if index % 2 == 0 else -split
        for step in range(10):
            moment = index * 50e-6 + step * 5e-6
            on = step >= 3
            time.append(moment)
            load.append(current if on else 0.0)
            signal.append(level + offset - resistance * current if on else -7.0)
            conducting.append(on)
    return time, signal, load, conducting


def test_load_line_reading_known_answer():
    time, signal, load, conducting = load_line_run()
    reading = measure.load_line_reading(time, signal, load, conducting, 13 * 50e-6, time[-1])
    assert reading == pytest.approx(0.1, abs=1e-12)
    # The last half period alone reads short by the load drop
    last = measure.conducting_means(time, signal, load, conducting, 13 * 50e-6, time[-1])[-1]
    assert last[1] < 0.1 - 0.001
    # Both signs
    negative = measure.load_line_reading(time, [-v for v in signal], [-c for c in load], conducting,
                                         13 * 50e-6, time[-1])
    assert negative == pytest.approx(-0.1, abs=1e-12)


def test_load_line_reading_rejects_bad_input():
    time, signal, load, conducting = load_line_run()
    window = (13 * 50e-6, time[-1])
    with pytest.raises(ValueError, match="equal lengths"):
        measure.load_line_reading(time, signal[:-1], load, conducting, *window)
    with pytest.raises(ValueError, match="equal lengths"):
        measure.load_line_reading([], [], [], [], *window)
    with pytest.raises(ValueError, match="finite"):
        measure.load_line_reading(time, signal[:5] + [float("nan")] + signal[6:], load, conducting, *window)
    with pytest.raises(ValueError, match="True or False"):
        measure.load_line_reading(time, signal, load, [1.0] * len(time), *window)
    with pytest.raises(ValueError, match="outside"):
        measure.load_line_reading(time, signal, load, conducting, 0.0, time[-1])
    # Two half periods of a phase are too few for a line
    short = load_line_run(first=13, last=18)
    with pytest.raises(ValueError, match="under 3"):
        measure.load_line_reading(*short, 13 * 50e-6, short[0][-1])
    # A load that never changes gives no line
    flat = [0.01 if on else 0.0 for on in conducting]
    with pytest.raises(ValueError, match="does not change"):
        measure.load_line_reading(time, signal, flat, conducting, *window)
    # A half period with no conducting sample is garbled
    dark = [on and not (16 * 50e-6 <= t < 17 * 50e-6) for t, on in zip(time, conducting)]
    with pytest.raises(ValueError, match="no conducting"):
        measure.load_line_reading(time, signal, load, dark, *window)


def test_lowpass_reading_from_record():
    time, signal, load, conducting = load_line_run()
    # Gate lines near the supply while the switch conducts, at mid-supply otherwise
    columns = {"time": time, "lp": signal, "load": load,
               "rise": [1.19 if on else 0.6 for on in conducting], "fall": [0.0] * len(time),
               "supply": [1.2] * len(time)}
    assert measure.lowpass_reading(columns, 13 * 50e-6, time[-1]) == pytest.approx(0.1, abs=1e-12)
    assert measure.load_line_reach(columns, 13 * 50e-6, time[-1]) < 0.1
    # Swapped gate lines read the same
    swapped = dict(columns, rise=columns["fall"], fall=columns["rise"])
    assert measure.lowpass_reading(swapped, 13 * 50e-6, time[-1]) == pytest.approx(0.1, abs=1e-12)
    with pytest.raises(ValueError, match="lacks supply"):
        measure.lowpass_reading({k: v for k, v in columns.items() if k != "supply"}, 13 * 50e-6, time[-1])


def test_load_line_reading_takes_repeated_time_stamps():
    # Steps a few 1e-14 s apart print as one time at wrdata's precision
    time, signal, load, conducting = load_line_run()
    doubled = [time[0]] + time
    reading = measure.load_line_reading(doubled, [signal[0]] + signal, [load[0]] + load, [conducting[0]] + conducting,
                                        13 * 50e-6, time[-1])
    assert reading == pytest.approx(0.1, abs=1e-12)
    backwards = time[:10] + [time[8]] + time[11:]
    with pytest.raises(ValueError, match="not decrease"):
        measure.load_line_reading(backwards, signal, load, conducting, 13 * 50e-6, time[-1])


def test_load_line_window_may_end_at_a_time_printed_short():
    time, signal, load, conducting = load_line_run()
    short = time[:-1] + [time[-1] - 1e-12]
    assert measure.load_line_reading(short, signal, load, conducting, 13 * 50e-6, time[-1]) == pytest.approx(0.1, abs=1e-12)
    with pytest.raises(ValueError, match="outside"):
        measure.load_line_reading(short, signal, load, conducting, 13 * 50e-6, time[-1] + 1e-9)


def pins_record(level=0.02, stop=1.45e-3, spike=0.004):
    """Return columns whose pins sit at level with a spike in the first tenth of each half period."""
    time, pins = [], []
    for index in range(int(round(stop / measure.HALF_PERIOD))):
        start = index * measure.HALF_PERIOD
        for moment, value in ((0.0, level + spike), (5e-6, level + spike), (5e-6 + 1e-12, level), (measure.HALF_PERIOD - 1e-12, level)):
            time.append(start + moment)
            pins.append(value)
    time.append(stop)
    pins.append(level + spike)
    return {"time": time, "pins": pins}


def test_pins_reading_known_answer():
    columns = pins_record()
    # The spike covers a tenth of each half period, so it adds a tenth of its height
    assert measure.pins_reading(columns, 0.65e-3, 1.05e-3) == pytest.approx(0.02 + 0.0004, rel=1e-6)
    assert measure.pins_reading(columns, 0.65e-3 + 1e-12, 1.05e-3 - 1e-12) == pytest.approx(0.0204, rel=1e-6)


def test_pins_reading_sign_and_scale():
    assert measure.pins_reading(pins_record(level=-0.01, spike=0.0), 0.65e-3, 1.05e-3) == pytest.approx(-0.01, rel=1e-9)
    assert measure.pins_reading(pins_record(level=0.04, spike=0.0), 0.65e-3, 1.05e-3) == pytest.approx(0.04, rel=1e-9)


def test_pins_reading_fails_without_pins_or_run():
    with pytest.raises(ValueError, match="lacks pins"):
        measure.pins_reading({"time": [0.0, 1e-3]}, 0.0, 1e-3)
    with pytest.raises(ValueError, match="outside"):
        measure.pins_reading(pins_record(stop=1.3e-3), 1.1e-3, 1.45e-3)
