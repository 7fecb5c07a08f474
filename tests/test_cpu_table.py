"""Tests for the bench cost table"""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("cpu_table", Path(__file__).resolve().parent.parent / "scripts" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def write(folder, bench, point, text, name="run.log"):
    path = folder / "spec" / bench / point
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)
    return path


def test_seconds_add_up_per_bench(tmp_path):
    print("cpu_table: two benches, three runs")
    write(tmp_path, "function", "tt", "Transient analysis time = 100.5\nTotal elapsed time (seconds) = 120.5 \n")
    write(tmp_path, "function", "ss_cold", "Total elapsed time (seconds) = 80 \n")
    write(tmp_path, "noise", "tt", "Total elapsed time (seconds) = 3.25 \n")
    table = cpu_table.bench_seconds(tmp_path)
    assert table["function"] == (2, 180.5, 200.5, 0)
    assert table["noise"] == (1, 3.25, 3.25, 0)


def test_transients_take_their_largest_time_between_resets():
    log = ("Transient analysis time = 20.0\nTransient analysis time = 50.0\n"
           "Reset re-loads circuit * x\nTransient analysis time = 30.0\n")
    assert cpu_table.transient_seconds(log) == 80.0
    # Times in the other order within a transient still give its largest
    assert cpu_table.transient_seconds(log.replace("20.0", "70.0")) == 100.0
    assert cpu_table.transient_seconds("no times here\n") is None


def test_run_without_a_time_is_counted(tmp_path):
    write(tmp_path, "startup", "tt", "doAnalyses: TRAN:  Timestep too small\n")
    assert cpu_table.bench_seconds(tmp_path)["startup"] == (1, 0.0, 0.0, 1)


def test_command_bench_logs_add_up(tmp_path):
    print("cpu_table: a command bench with three ngspice logs")
    folder = write(tmp_path, "gain_trim", "tt_0_1.08", "gain_trimmed = 20.01\n", "command.log")
    (folder / "trim_code0.log").write_text("Transient analysis time = 80.5\nTotal elapsed time (seconds) = 90.5 \n")
    (folder / "trim_code31.log").write_text("Transient analysis time = 70\nTotal elapsed time (seconds) = 80 \n")
    (folder / "trim_chosen.log").write_text("Transient analysis time = 60\nTotal elapsed time (seconds) = 70 \n")
    (folder / "post.log").write_text("nothing timed\n")
    assert cpu_table.bench_seconds(tmp_path)["gain_trim"] == (1, 210.5, 240.5, 0)


def test_empty_folder_fails(tmp_path, capsys):
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1
    assert cpu_table.main(["cpu_table.py"]) == 2
