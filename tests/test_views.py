"""Tests for the logic view comparison"""

import importlib.util
from pathlib import Path

from cliset import spice

import pytest

spec = importlib.util.spec_from_file_location("views", Path(__file__).resolve().parent.parent / "scripts" / "views.py")
views = importlib.util.module_from_spec(spec)
spec.loader.exec_module(views)

DECK = """* Cliset gain, event-driven flops
.include $ROOT/build/cells/core.spice
.include $ROOT/cells/cliset.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/edges_gates.sp

xdut inp inn outp outn agnd vdd vss ibias clk rst_n trim4 trim3 trim2 trim1 trim0 cliset_event

.include $ROOT/benches/function_runs.sp
.end
"""


def test_figure_is_read():
    print("views: figures from a post log")
    text = "gain_electrode = 19.2\ngain = 19.9892\ncpu_s_per_ms = 72.8\n"
    assert spice.last_printed(text, "gain") == 19.9892
    assert spice.last_printed("shift_uv = -4.442\n", "shift_uv") == -4.442
    assert spice.last_printed("vos_uv = 3.5e-1\nvos_uv = -7.25\n", "vos_uv") == -7.25
    assert spice.last_printed("vos_uv = -7.25\nvos_uv = 3.5e-1\n", "vos_uv") == 0.35


def test_missing_or_garbled_figure_is_none():
    assert spice.last_printed("", "gain") is None
    assert spice.last_printed("gain_electrode = 19.2\n", "gain") is None
    assert spice.last_printed("gain = 19.9.1\n", "gain") is None
    assert spice.last_printed("gain = nan\n", "gain") is None
    assert spice.last_printed("gain = 19.9 V/V\n", "gain") is None


def test_cpu_time_is_read():
    text = "Transient analysis time = 19.9\nTotal elapsed time (seconds) = 172.187 \n"
    assert views.elapsed_seconds(text) == 172.187
    assert views.elapsed_seconds("Transient analysis time = 19.9\n") is None


def test_deck_is_swapped_to_transistors():
    deck = views.transistor_deck(DECK, "function")
    assert deck.splitlines()[0] == "* Cliset gain, logic on transistors"
    assert ".include $ROOT/benches/edges_flops.sp" in deck
    assert deck.splitlines()[6].endswith("trim0 cliset")
    assert "cliset_event" not in deck and "edges_gates" not in deck
    assert deck.splitlines()[1:] == DECK.replace("cliset_event", "cliset").replace("edges_gates", "edges_flops").splitlines()[1:]


@pytest.mark.parametrize("text", [
    DECK.replace("cliset_event", "cliset"),
    DECK.replace(".include $ROOT/benches/edges_gates.sp\n", ""),
    DECK.replace(".include $ROOT/benches/edges_gates.sp\n", ".include $ROOT/benches/edges_gates.sp\n" * 2),
    DECK.replace("trim0 cliset_event\n", "trim0 cliset_event\nxcopy a b cliset_event\n"),
    DECK.replace(".end", "* cliset_event stays\n.end"),
    "",
])
def test_deck_without_exactly_one_swap_fails(text):
    with pytest.raises(views.ViewError):
        views.transistor_deck(text, "function")


def test_run_folder_is_read(tmp_path):
    (tmp_path / "post.log").write_text("gain = 20.01\n")
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 400.5 \n")
    assert views.read_point(tmp_path, "gain") == (20.01, 400.5)
    assert views.read_point(tmp_path / "absent", "gain") == (None, None)


def test_sample_points_are_named_as_signoff_names_them():
    assert views.point_names("offset", "tt") == ["tt_sample_1", "tt_sample_2"]
    assert views.point_names("function", "ff_hot") == ["ff_hot"]


def test_bench_entry_is_written_as_toml():
    entry = {"name": "offset_transistor", "deck": "build/views/decks/offset_transistor.sp", "minutes": 30,
             "post": 'python3 benches/settled.py "a b"'}
    assert views.bench_entries(views.bench_text(entry))["offset_transistor"] == entry


def test_difference_keeps_order_and_sign():
    assert views.difference(19.98, 20.01) == pytest.approx(0.03)
    assert views.difference(20.01, 19.98) == pytest.approx(-0.03)
    assert views.difference(-4.4, 3.6) == pytest.approx(8.0)
    assert views.difference(3.6, -4.4) == pytest.approx(-8.0)
    assert views.difference(None, 20.0) is None
    assert views.difference(20.0, None) is None
