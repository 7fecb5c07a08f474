"""Phase-one deck runs from the reset-state operating point"""

import importlib.util

import pytest

from cliset import spice

spec = importlib.util.spec_from_file_location("phase_one_run", spice.ROOT / "benches" / "phase_one_run.py")
phase_one_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phase_one_run)

RAW = """Title: * test
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(vgp)\tvoltage
\t2\tv(rs)\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t4.0
\t0.5
\t1.2
\t-1e-05
 1\t4.1
\t0.55
\t0.0
\t-2e-05
"""


def test_reads_the_last_point(tmp_path):
    path = tmp_path / "free.raw"
    path.write_text(RAW)
    points = phase_one_run.read_ascii_points(path)
    assert len(points) == 2
    assert points[0]["v(vgp)"] == pytest.approx(0.5)
    assert phase_one_run.read_ascii_raw(path) == {"v(v-sweep)": 4.1, "v(vgp)": 0.55, "v(rs)": 0.0,
                                                  "i(vsupply)": -2e-05}


def test_cut_raw_fails(tmp_path):
    path = tmp_path / "free.raw"
    path.write_text(RAW.rsplit("\t", 1)[0])
    with pytest.raises(spice.SimulationError, match="whole points"):
        phase_one_run.read_ascii_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        phase_one_run.read_ascii_raw(tmp_path / "none.raw")


def test_nodesets_leave_out_switch_lines_holds_and_device_nodes():
    solution = {"v(vgp)": 0.56, "v(xamp.oap)": 0.53, "v(rs)": 1.2, "v(q1b)": 0.0, "v(xhold.net3)": 0.6,
                "v(n.xcore.x1#gp)": 0.3, "i(vsupply)": -1e-5}
    lines = phase_one_run.nodesets(solution).split("\n")
    assert lines == [".nodeset v(vgp)=0.56", ".nodeset v(xamp.oap)=0.53"]


def test_no_node_fails():
    with pytest.raises(spice.SimulationError, match="no node"):
        phase_one_run.nodesets({"v(rs)": 1.2})


def test_split_deck_drops_title_core_and_end():
    deck = ("* title\n.include $ROOT/build/cells/core.spice\n.include $ROOT/cells/cliset.spice\n"
            "xhold a b phase_one\n.control\nop\nprint v(a)\n.endc\n.end\n")
    netlist, control = phase_one_run.split_deck(deck)
    assert "title" not in netlist and "core.spice" not in netlist
    assert f".include {spice.ROOT}/cells/cliset.spice" in netlist
    assert control == ".control\nop\nprint v(a)\n.endc\n"
    assert phase_one_run.HOLD.sub(r"\1 reset_state", netlist).count("reset_state") == 1
