"""README results table"""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("results_table", Path(__file__).resolve().parent.parent / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def test_figures_of_a_clean_run(tmp_path):
    (tmp_path / "command.log").write_text("running noise_hold ...\nvn_nv = 55.5\npm_dm_deg = -3e1\n")
    assert results_table.printed(tmp_path) == {"vn_nv": [55.5], "pm_dm_deg": [-30.0]}


def test_retried_command_keeps_its_figures(tmp_path):
    (tmp_path / "command.log").write_text("function: stopped with 'timestep too small' under A; trying the next setting\ngain = 19.9\n")
    assert results_table.printed(tmp_path) == {"gain": [19.9]}


def test_post_script_figures_join_the_deck(tmp_path):
    (tmp_path / "run.log").write_text("out_quiet           =  3.9e-01 from=  1.6e-03 to=  2.1e-03\n")
    (tmp_path / "post.log").write_text("shift_uv = -54.43\n")
    assert results_table.printed(tmp_path) == {"shift_uv": [-54.43]}
    (tmp_path / "post.log").write_text("shift_uv = 1.0\nTraceback (most recent call last):\n")
    assert results_table.printed(tmp_path) == {}


def test_failed_run_gives_no_figure(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-4\nidd_ua = -0.000000e+00\n")
    assert results_table.printed(tmp_path) == {}
    (tmp_path / "run.log").unlink()
    (tmp_path / "command.log").write_text("gain = 20.1\nTraceback (most recent call last):\n")
    assert results_table.printed(tmp_path) == {}


def test_judged_in_both_directions():
    row = {"min": 19.1, "max": 20.9}
    assert results_table.judged(row, 20.0)
    assert not results_table.judged(row, 21.0)
    assert not results_table.judged(row, 19.0)
    assert results_table.judged({"max": 70}, -1.0)


def test_views_from_the_cells_of_each_run(tmp_path):
    run = tmp_path / "noise" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench noise\n* core, extracted by Magic\n.subckt core a b\n.ends\n")
    assert "extracted" in results_table.views(tmp_path)
    (run / "cells.spice").write_text("* The cells of bench noise\n.subckt core a b\n.ends\n")
    assert results_table.views(tmp_path) == "on the schematic"


def test_views_of_mixed_or_missing_runs_fail(tmp_path):
    import pytest
    with pytest.raises(SystemExit):
        results_table.views(tmp_path)
    for bench, marker in (("noise", "* core, extracted by Magic\n"), ("current", "")):
        run = tmp_path / bench / "tt"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(marker + ".subckt core a b\n.ends\n")
    with pytest.raises(SystemExit):
        results_table.views(tmp_path)


def test_worst_is_nearest_a_limit_in_both_orders():
    row = {"name": "gain", "min": 19.1, "max": 20.9}
    assert results_table.worst(row, [20.0, 20.8, 19.5]) == 20.8
    assert results_table.worst(row, [19.5, 20.8, 20.0]) == 20.8
    assert results_table.worst(row, [20.0, 21.5]) == 21.5
    assert results_table.worst({"name": "shift", "min": -10, "max": 10}, [3.3, -16.3]) == -16.3


def test_three_sigma_over_samples():
    row = {"name": "offset", "min": -20, "max": 20, "statistic": "3sigma"}
    assert abs(results_table.worst(row, [1.0, -1.0, 1.0, -1.0]) - 3 * (4 / 3) ** 0.5) < 1e-12
    assert abs(results_table.worst(row, [-2.0, -4.0]) - (3 + 3 * 2 ** 0.5)) < 1e-12


def test_three_sigma_needs_two_samples():
    import pytest
    with pytest.raises(ValueError):
        results_table.worst({"name": "offset", "statistic": "3sigma"}, [1.0])


def test_every_printed_value_is_kept(tmp_path):
    (tmp_path / "run.log").write_text("window_us = 11.61\nwindow_us = 13.85\n")
    assert results_table.printed(tmp_path) == {"window_us": [11.61, 13.85]}
