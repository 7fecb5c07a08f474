"""Well tie comparison figures"""

import sys
from pathlib import Path

from cliset import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import well_tie  # noqa: E402

POST = """out_quiet = 0.39598
shift_out_early_uv = -33.22
shift_out_late_uv = -35.03
shift_uv = -35.03
"""


def write_case(folder, post, log="Total elapsed time (seconds) = 235.4 \n"):
    run = folder / "vdd_ss_cold" / "spec" / "substrate_well_vdd" / "ss_cold"
    run.mkdir(parents=True)
    if post is not None:
        (run / "post.log").write_text(post)
    (run / "run.log").write_text(log)


def test_printed_takes_the_last_finite_value():
    assert spice.last_printed(POST, "shift_uv") == -35.03
    assert spice.last_printed("shift_uv = 4.6\nshift_uv = -7.1\n", "shift_uv") == -7.1
    assert spice.last_printed("shift_uv = nan\n", "shift_uv") is None
    assert spice.last_printed("shift_uv = 12.3,\n", "shift_uv") is None
    assert spice.last_printed(POST, "shift_out_middle_uv") is None


def test_read_case_known_answer(tmp_path):
    write_case(tmp_path, POST)
    figures = well_tie.read_case(tmp_path, "vdd", "ss_cold", 0)
    assert figures == {"shift_uv": -35.03, "shift_out_early_uv": -33.22, "shift_out_late_uv": -35.03, "seconds": 235.4}


def test_read_case_fails_on_missing_or_garbled_runs(tmp_path):
    write_case(tmp_path, None)
    assert isinstance(well_tie.read_case(tmp_path, "vdd", "ss_cold", 0), str)
    garbled = tmp_path / "garbled"
    write_case(garbled, POST.replace("-33.22", "x"))
    assert "shift_out_early_uv" in well_tie.read_case(garbled, "vdd", "ss_cold", 0)
    failed = tmp_path / "failed"
    write_case(failed, POST)
    assert "exited with 1" in well_tie.read_case(failed, "vdd", "ss_cold", 1)
