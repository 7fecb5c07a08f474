"""Production trim routine"""

import math

import pytest

from cliset import trim


def readings(fixed_pf, unit_ff=3.0, cin_pf=20.0):
    """Return the gains at codes 0 and 31 of an ideal capacitive divider."""
    gain = lambda code: cin_pf / (fixed_pf + unit_ff * 1e-3 * code)
    return gain(0), gain(31)


def test_known_answer():
    # Cfb of 0.952 pF plus 3 fF a step reaches 1.000 pF at code 16
    low, high = readings(0.952)
    assert trim.choose_code(low, high) == 16
    assert trim.ideal_code(low, high) == pytest.approx(16.0, abs=1e-9)
    assert trim.gain_at(16, low, high) == pytest.approx(20.0, rel=1e-12)


def test_shifted_process():
    # A fixed part 3% small wants 9.5 more steps
    low, high = readings(0.952 * 0.97)
    expected = round((1.0 - 0.952 * 0.97) / 0.003)
    assert trim.choose_code(low, high) == expected
    assert trim.choose_code(low, high) != 16


def test_readings_in_both_orders():
    # Gain falls with code on the product, and rises on a mirrored trim
    low, high = readings(0.952)
    assert trim.choose_code(low, high) == 16
    assert trim.choose_code(high, low) == 31 - 16


def test_factor_of_two_is_caught():
    low, high = readings(0.952)
    with pytest.raises(trim.TrimRangeError):
        trim.choose_code(2 * low, 2 * high, target=20.0)
    assert trim.choose_code(2 * low, 2 * high, target=40.0) == 16


def test_strings_from_the_tester():
    low, high = readings(0.952)
    assert trim.choose_code(f" {low!r}\n", repr(high)) == 16


@pytest.mark.parametrize("bad", ["", "20,5", "gain", None, [20.0], True])
def test_non_numeric_reading_fails(bad):
    with pytest.raises(trim.TrimError, match="not a number|truth value"):
        trim.choose_code(bad, 19.0)
    with pytest.raises(trim.TrimError):
        trim.choose_code(21.0, bad)


@pytest.mark.parametrize("bad", [0.0, -20.0, "-1"])
def test_non_positive_reading_fails(bad):
    with pytest.raises(trim.TrimError, match="positive"):
        trim.choose_code(bad, 19.0)
    with pytest.raises(trim.TrimError, match="positive"):
        trim.choose_code(21.0, bad)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "nan", "inf"])
def test_non_finite_reading_fails(bad):
    with pytest.raises(trim.TrimError, match="finite"):
        trim.choose_code(bad, 19.0)
    with pytest.raises(trim.TrimError, match="finite"):
        trim.choose_code(21.0, bad)


def test_equal_readings_fail():
    with pytest.raises(trim.TrimError, match="equal"):
        trim.choose_code(20.0, 20.0)


def test_target_out_of_range_names_nearest_code():
    low, high = readings(0.85)
    with pytest.raises(trim.TrimRangeError) as caught:
        trim.choose_code(low, high)
    assert caught.value.code == 31
    low, high = readings(1.05)
    with pytest.raises(trim.TrimRangeError) as caught:
        trim.choose_code(low, high)
    assert caught.value.code == 0


def test_command_line(capsys):
    low, high = readings(0.952)
    assert trim.main([repr(low), repr(high)]) == 0
    assert capsys.readouterr().out.strip() == "16"
    with pytest.raises(SystemExit) as stopped:
        trim.main(["20", "twenty"])
    assert stopped.value.code == 2
