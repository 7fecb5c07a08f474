"""Trimmed gain bench"""

import os
import re
import runpy
import subprocess
import sys

import pytest

from cliset import amplifier, spice
from pwl_source import deck_source

BENCH = spice.ROOT / "benches" / "gain_trim.py"
HALF_PERIOD = 50e-6
TURN = 1.075e-3
# The pins see 90% of the sources, so a gain read at the sources comes out 10% low
PIN_SHARE = 0.9
# A spike on the pins that only a mean over the conducting samples would see
SPIKE = 2e-3


def code_gain(code):
    """Return the linear gain of an ideal capacitive divider, 20 V/V at code 16."""
    return 20.0 / (0.952 + 0.003 * code)


def output(pins, code, temp, drift=0.0, bend=0.0, cubic=0.0):
    """Return the settled output for a pin difference, drifting by a fraction away from 27 C."""
    gain = code_gain(code) * (1 + (drift if temp != 27 else 0.0))
    return 0.01 + gain * pins + bend * pins**2 + cubic * pins**3


def record_text(source, code, temp, stop=1.45e-3, pins_column=True, **shape):
    """Return a wrdata record that settles in each half period on the level the sources hold at its start."""
    lines = [" time lp load rise fall supply" + (" pins" if pins_column else "")]
    index = 0
    while index * HALF_PERIOD < stop - 1e-12:
        current = 0.01 * (1 + index % 4)
        split = 2e-4 if index % 2 == 0 else -2e-4
        pins = PIN_SHARE * source(index * HALF_PERIOD)
        settled = output(pins, code, temp, **shape)
        for step in range(10):
            moment = index * HALF_PERIOD + step * 5e-6
            on = step >= 3
            lp = settled + split - 0.14 * current if on else -7.0
            pin = pins + {2: SPIKE, 3: -SPIKE}.get(step, 0.0)
            line = f" {moment:.10e} {lp:.12e} {current if on else 0.0:.6e} {1.19 if on else 0.6} 0 1.2"
            lines.append(line + (f" {pin:.12e}" if pins_column else ""))
        index += 1
    last = PIN_SHARE * source(index * HALF_PERIOD)
    lines.append(f" {index * HALF_PERIOD:.10e} -7 0 0.6 0 1.2" + (f" {last:.12e}" if pins_column else ""))
    return "\n".join(lines) + "\n"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Stand in for ngspice, writing each run's record from the code, levels and temperature its deck asks for."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "header", lambda: "* header\n.temp 70\n.param vdd=1.08\n")
    monkeypatch.setattr(spice, "cells", lambda: "* cells")
    decks = {}
    shape = {}

    def run(deck, name):
        code = int(re.search(r"alterparam code=(\d+)", deck).group(1))
        temp = float(re.search(r"(?m)^\.temp (\S+)", deck).group(1))
        stop = float(re.search(r"(?m)^tran 0.25u (\S+) ", deck).group(1))
        decks[name] = deck
        writer = shape.get("writer", lambda name, source, code, temp, stop:
                           record_text(source, code, temp, stop, **shape.get("output", {})))
        text = writer(name, deck_source(deck), code, temp, stop)
        if text is not None:
            (tmp_path / f"{name}.dat").write_text(text)
        return ""

    monkeypatch.setattr(spice, "run", run)
    return decks, shape


def deck_levels(deck, count):
    """Return the source levels in mV at the middle of each reading window of a deck."""
    source = deck_source(deck)
    return [round(source((start + stop) / 2) * 1e3, 6) for start, stop in amplifier.windows(count)]


def bench_figures(capsys):
    """Run the bench and return its printed figures, checking that each one is a plain number."""
    runpy.run_path(str(BENCH), run_name="__main__")
    text = capsys.readouterr().out
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            match = re.fullmatch(r"(\w+) = (-?\d+(\.\d+)?(e[-+]\d+)?)", line)
            assert match, f"not a figure line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
    return figures


def pin_gain(low, high, code=16, drift=0.0, bend=0.0, cubic=0.0):
    """Return the gain between two source levels, read at the pins."""
    shape = dict(drift=drift, bend=bend, cubic=cubic)
    low, high = PIN_SHARE * low, PIN_SHARE * high
    return (output(high, code, 70, **shape) - output(low, code, 70, **shape)) / (high - low)


def test_known_answer(runs, capsys):
    decks, shape = runs
    # The gain falls 0.5% when hot and grows with the input
    shape["output"] = {"drift": -0.005, "bend": 5.0}
    figures = bench_figures(capsys)

    # Check the tester's end codes, read at the pins at 27 C
    assert figures["gain_code0"] == pytest.approx(code_gain(0), abs=1e-4)
    assert figures["gain_code31"] == pytest.approx(code_gain(31), abs=1e-4)
    assert figures["trim_code"] == 16

    # Check the three gains and errors at the point
    assert figures["gain_trimmed"] == pytest.approx(19.9, abs=1e-5)
    assert figures["gain_offset_positive"] == pytest.approx(20.08, abs=1e-5)
    assert figures["gain_offset_negative"] == pytest.approx(19.72, abs=1e-5)
    assert figures["error_pct_small"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["error_pct_positive"] == pytest.approx(0.4, abs=1e-4)
    assert figures["error_pct_negative"] == pytest.approx(-1.4, abs=1e-4)
    assert figures["error_pct"] == pytest.approx(-1.4, abs=1e-4)

    # Check the runs and their levels
    assert sorted(decks) == ["trim_chosen", "trim_code0", "trim_code31"]
    for name in ("trim_code0", "trim_code31"):
        assert ".temp 27" in decks[name] and ".param vdd=1.2" in decks[name]
        assert deck_levels(decks[name], 2) == [5, -5]
    deck = decks["trim_chosen"]
    assert ".temp 70" in deck and ".param vdd=1.08" in deck
    assert "alterparam code=16" in deck
    assert deck_levels(deck, 6) == [22.5, 17.5, 5, -5, -17.5, -22.5]
    assert "tran 0.25u 0.00305 0 1u" in deck
    assert "wrdata trim_chosen" in deck and " pins\n" in deck


@pytest.mark.parametrize("shape, worst", [
    # Small signal worst and negative, offsets pulled back by a cubic
    ({"drift": -0.01, "cubic": 150.0}, "small"),
    # Small signal worst and positive over a smaller negative offset error
    ({"drift": 0.012, "cubic": -100.0}, "small"),
    # Positive offset worst, above a smaller negative one
    ({"drift": 0.002, "bend": 8.0}, "positive"),
    # Negative offset worst, beating a smaller positive one
    ({"drift": -0.002, "bend": 8.0}, "negative"),
    # Negative offset worst and positive, with a gain that falls with the input
    ({"drift": 0.003, "bend": -8.0}, "negative"),
])
def test_worst_of_three(runs, capsys, shape, worst):
    _, fake = runs
    fake["output"] = shape
    figures = bench_figures(capsys)
    expected = {
        "small": pin_gain(5e-3, -5e-3, **shape),
        "positive": pin_gain(17.5e-3, 22.5e-3, **shape),
        "negative": pin_gain(-17.5e-3, -22.5e-3, **shape),
    }
    errors = {case: (gain / 20 - 1) * 100 for case, gain in expected.items()}
    for case, error in errors.items():
        assert figures[f"error_pct_{case}"] == pytest.approx(error, abs=1e-4)
    others = [abs(error) for case, error in errors.items() if case != worst]
    assert abs(errors[worst]) > max(others) + 0.05
    assert figures["error_pct"] == pytest.approx(errors[worst], abs=1e-4)
    print(f"worst {worst}: {errors[worst]:.4f} %")


def test_gain_reads_the_pins(runs):
    _, shape = runs
    shape["output"] = {"bend": 5.0}
    # The pins see 90% of the 10 mV step and carry a spike in each half period
    gain = amplifier.turned_gain("trim_positive", 16, 17.5, 22.5)
    assert gain == pytest.approx(20.0 + 5.0 * 0.9 * 0.04, abs=1e-6)
    # Read at the sources, the small-signal gain would come out 10% low
    assert amplifier.gain("trim_chosen", 16) == pytest.approx(20.0, abs=1e-6)


def test_missing_record_fails(runs, capsys):
    _, shape = runs
    shape["writer"] = lambda name, *levels: None if name == "trim_chosen" else record_text(*levels)
    with pytest.raises(spice.SimulationError, match="missing"):
        bench_figures(capsys)


def test_garbled_record_fails(runs, capsys):
    _, shape = runs

    def garbled(name, *levels):
        text = record_text(*levels)
        return text.replace(" 1.2 ", " 1.2x ", 1) if name == "trim_chosen" else text

    shape["writer"] = garbled
    with pytest.raises(spice.SimulationError, match="not a number"):
        bench_figures(capsys)


def test_record_without_pins_fails(runs, capsys):
    _, shape = runs
    shape["writer"] = lambda name, *levels: record_text(*levels, pins_column=name != "trim_chosen")
    with pytest.raises(ValueError, match="lacks pins"):
        bench_figures(capsys)


def test_short_run_fails(runs, capsys):
    _, shape = runs
    shape["writer"] = lambda name, source, code, temp, stop: record_text(source, code, temp, stop - 0.15e-3)
    with pytest.raises(ValueError, match="outside"):
        bench_figures(capsys)


def test_failed_run_exits_non_zero(tmp_path):
    # Run the bench outside signoff, so its first run fails for want of a header
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert "error_pct" not in done.stdout
