"""Trimmed gain across the electrode offset"""

import pytest

from cliset import amplifier, spice
from pwl_source import deck_source

HALF_PERIOD = 50e-6
TURN = 1.075e-3


def output(volts, gain=20.0, bend=40.0, offset=0.01):
    """Return the settled output of an amplifier whose gain grows with the input."""
    return offset + gain * volts + bend * volts * volts


def record_text(level, stop=1.45e-3, **shape):
    """Return a wrdata record that settles on +level before the turn and -level after it."""
    lines = [" time lp load rise fall supply pins"]
    index = 0
    while index * HALF_PERIOD < stop - 1e-12:
        current = 0.01 * (1 + index % 4)
        split = 2e-4 if index % 2 == 0 else -2e-4
        pins = level if index * HALF_PERIOD < TURN else -level
        settled = output(pins, **shape)
        for step in range(10):
            moment = index * HALF_PERIOD + step * 5e-6
            on = step >= 3
            lp = settled + split - 0.14 * current if on else -7.0
            lines.append(f" {moment:.10e} {lp:.12e} {current if on else 0.0:.6e} {1.19 if on else 0.6} 0 1.2 {pins:.12e}")
        index += 1
    lines.append(f" {index * HALF_PERIOD:.10e} -7 0 0.6 0 1.2 {-level:.12e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Stand in for ngspice, writing each run's record from the level its deck asks for."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "header", lambda: "* header")
    monkeypatch.setattr(spice, "cells", lambda: "* cells")
    decks = {}
    shape = {}

    def run(deck, name):
        # The sources hold +level from the start and -level after the turn
        source = deck_source(deck)
        level = round(source(0.0) * 1e3)
        assert round(source(1.0) * 1e3) == -level
        decks[name] = deck
        writer = shape.get("writer", lambda level: record_text(level * 1e-3, **shape.get("output", {})))
        text = writer(level)
        if text is not None:
            (tmp_path / f"{name}.dat").write_text(text)
        return ""

    monkeypatch.setattr(spice, "run", run)
    return decks, shape


def test_known_answer(runs):
    decks, _ = runs
    positive, negative = amplifier.gain_offset("offset_chosen", 9)
    # A gain that grows with the input reads high above zero and low below it
    assert positive == pytest.approx(21.6, abs=1e-9)
    assert negative == pytest.approx(18.4, abs=1e-9)
    assert sorted(decks) == ["offset_chosen_15", "offset_chosen_25"]
    assert all("alterparam code=9" in deck for deck in decks.values())


def test_both_signs_and_orders(runs):
    _, shape = runs
    # A gain that falls with the input swaps the two readings
    shape["output"] = {"bend": -40.0}
    positive, negative = amplifier.gain_offset("offset_chosen", 16)
    assert positive == pytest.approx(18.4, abs=1e-9)
    assert negative == pytest.approx(21.6, abs=1e-9)
    # An inverting amplifier reads negative on both sides
    shape["output"] = {"gain": -20.0, "bend": 0.0}
    positive, negative = amplifier.gain_offset("offset_chosen", 16)
    assert positive == pytest.approx(-20.0, abs=1e-9)
    assert negative == pytest.approx(-20.0, abs=1e-9)


def test_missing_record_fails(runs):
    _, shape = runs
    shape["writer"] = lambda level: None
    with pytest.raises(spice.SimulationError, match="missing"):
        amplifier.gain_offset("offset_chosen", 16)


def test_garbled_record_fails(runs):
    _, shape = runs
    shape["writer"] = lambda level: record_text(level * 1e-3).replace(" 1.2 ", " 1.2x ", 1)
    with pytest.raises(spice.SimulationError, match="not a number"):
        amplifier.gain_offset("offset_chosen", 16)


def test_short_run_fails(runs):
    _, shape = runs
    shape["writer"] = lambda level: record_text(level * 1e-3, stop=1.3e-3)
    with pytest.raises(ValueError, match="outside"):
        amplifier.gain_offset("offset_chosen", 16)


def test_failed_run_fails(runs, monkeypatch):
    def fail(deck, name):
        raise spice.SimulationError(f"ngspice run {name} failed: timestep too small")

    monkeypatch.setattr(spice, "run", fail)
    with pytest.raises(spice.SimulationError, match="timestep too small"):
        amplifier.gain_offset("offset_chosen", 16)
