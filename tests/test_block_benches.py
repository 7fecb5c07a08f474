"""Block testbench log reading"""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location(
    "block_benches", Path(__file__).resolve().parent.parent / "scripts" / "block_benches.py")
block_benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_benches)

CLEAN = """Circuit: chop_out block testbench
gain_low            =  9.999450e-01
lowpass_corner = 954.759
ron_0.2 = 2249.37
string_current_-0.3 = -1.50715E-11
Note: Simulation executed from .control section
"""


def test_clean_log_gives_its_figures():
    figures, problem = block_benches.read_log(CLEAN)
    assert problem is None
    assert figures == [("lowpass_corner", 954.759), ("ron_0.2", 2249.37), ("string_current_-0.3", -1.50715e-11)]


def test_stopped_run_fails():
    text = CLEAN + "doAnalyses: TRAN:  Timestep too small; trouble with node \"vdd\"\n"
    assert block_benches.read_log(text)[1].startswith("stopped")


def test_failed_measure_fails():
    text = CLEAN + " meas dc string_rinc find rinc when across=0.3 failed!\n"
    assert block_benches.read_log(text)[1].startswith("stopped")


def test_failed_gmin_step_alone_passes():
    text = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n" + CLEAN
    assert block_benches.read_log(text)[1] is None


def test_failed_derivative_fit_alone_passes():
    text = CLEAN + "ft_polyfit @ 32083 failed\n"
    assert block_benches.read_log(text)[1] is None


def test_failed_derivative_fit_keeps_a_stop():
    text = CLEAN + "ft_polyfit @ 32083 failed\nsimulation(s) aborted\n"
    assert block_benches.read_log(text)[1].startswith("stopped")


def test_failed_source_step_fails():
    text = "Warning: source stepping failed\n" + CLEAN
    assert block_benches.read_log(text)[1].startswith("stopped")


def test_log_without_figures_fails():
    assert block_benches.read_log("Circuit: blank block testbench\n")[1] == "printed no figure"


def test_garbled_figure_fails():
    assert "not a number" in block_benches.read_log(CLEAN + "gain = 2O.1\n")[1]
    assert "nan" in block_benches.read_log(CLEAN + "gain = nan\n")[1]


def test_own_failures_fail():
    assert block_benches.read_log(CLEAN + "failures = 0\n")[1] is None
    assert "failed 2 times" in block_benches.read_log(CLEAN + "failures = 2\n")[1]


def test_corner_include_of_a_crossing():
    lines = block_benches.corner_lines("ss_cold_bcs").splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerRES.lib res_bcs" in lines
    assert ".lib cornerCAP.lib cap_bcs" in lines
    assert ".temp 0" in lines
    assert ".param vsup=1.08" in lines
