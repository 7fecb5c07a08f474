"""Bench measures"""

import cmath
import math

import pytest

from cliset import loop, measure, spice
from cliset.amplifier import gain_schedule, read_raw_last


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


def single_pole(gain, pole, frequency):
    return gain / (1 + 1j * frequency / pole)


def test_phase_margin_of_known_loops():
    frequency = [10 * 10 ** (i / 50) for i in range(351)]
    # One pole: 90 degrees at a crossing near gain x pole
    ratio = [single_pole(1000, 100, f) for f in frequency]
    crossing, margin = loop.phase_margin(frequency, ratio)
    assert crossing == pytest.approx(1e5, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    # A second pole at the crossing takes 45 degrees more
    ratio = [single_pole(1000, 100, f) / (1 + 1j * f / 1e5) for f in frequency]
    crossing, margin = loop.phase_margin(frequency, ratio)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossing / 1e5)), abs=0.5)
    assert 30 < margin < 60


def test_phase_margin_rejects_loops_that_never_cross():
    frequency = [10, 100, 1000]
    with pytest.raises(ValueError, match="never crosses"):
        loop.phase_margin(frequency, [0.5, 0.4, 0.3])
    with pytest.raises(ValueError, match="never falls"):
        loop.phase_margin(frequency, [100, 90, 80])
    with pytest.raises(ValueError, match="matching"):
        loop.phase_margin(frequency, [100, 1])


def test_gain_schedule_holds_each_level():
    points, ends = gain_schedule([5e-3, -5e-3, 15e-3], hold=1e-3, first=2e-3)
    assert ends == pytest.approx([2e-3, 3e-3, 4e-3])
    assert points[0] == (0.0, 5e-3)
    assert points[1] == (2e-3, 5e-3)
    assert points[2][1] == -5e-3 and points[2][0] > 2e-3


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


def test_raw_last_point(tmp_path):
    raw = tmp_path / "hold.raw"
    raw.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                   "\t1\tv(a)\tvoltage\n\t2\tv(xdut.b)\tvoltage\nValues:\n 0\t0\n\t1\n\t2\n 1\t1e-6\n\t3\n\t4\n")
    assert read_raw_last(raw) == {"time": 1e-6, "v(a)": 3.0, "v(xdut.b)": 4.0}
    bad = tmp_path / "bad.raw"
    bad.write_text("no header here")
    with pytest.raises(spice.SimulationError):
        read_raw_last(bad)


def test_complex_helper_matches_cmath():
    assert cmath.phase(single_pole(1, 1, 1)) == pytest.approx(-math.pi / 4)
