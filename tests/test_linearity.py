from pathlib import Path

import pytest

from alec import linearity, steps

CASES = Path(__file__).parent / "cases"
SCHEDULE = steps.ramp_schedule()
END_S = SCHEDULE[-1][0] + 2e-6
WINDOW_S = 4e-9


def figures(name):
    times, currents = steps.read_current(CASES / name)
    return linearity.figures(linearity.transfer(SCHEDULE, times, currents, END_S, WINDOW_S))


def test_bow_shows_in_inl_not_dnl():
    result = figures("bow.dat")
    assert result["inl_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert result["inl_signed_lsb"] > 0
    assert result["dnl_lsb"] == pytest.approx(0.8 * 254 / (127 * 128), rel=1e-4)
    assert result["lsb_ua"] == pytest.approx(10.0, rel=1e-9)


def test_single_step_error():
    result = figures("step.dat")
    ratio = 255.4 / 255
    assert result["dnl_signed_lsb"] == pytest.approx(1.4 / ratio - 1, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(128.4 / ratio - 128, abs=1e-6)


@pytest.mark.parametrize("name, inl_sign", [("low_then_high.dat", -1), ("high_then_low.dat", 1)])
def test_worst_of_unequal_errors_in_either_order(name, inl_sign):
    result = figures(name)
    ratio = 255.15 / 255
    assert result["dnl_signed_lsb"] == pytest.approx(1.45 / ratio - 1, abs=1e-6)
    expected_inl = 190.7 / ratio - 191 if inl_sign < 0 else 64.45 / ratio - 64
    assert result["inl_signed_lsb"] == pytest.approx(expected_inl, abs=1e-6)


@pytest.mark.parametrize("name, words", [("missing.dat", "outside the trace"), ("garbled.dat", "not a number")])
def test_bad_record_fails(name, words):
    with pytest.raises(ValueError, match=words):
        figures(name)


def test_schedule_that_skips_a_code_fails():
    times, currents = steps.read_current(CASES / "step.dat")
    schedule = [row for row in SCHEDULE if row[1] != 77]
    with pytest.raises(ValueError, match="every code"):
        linearity.transfer(schedule, times, currents, END_S, WINDOW_S)


def test_flat_curve_fails():
    with pytest.raises(ValueError):
        linearity.errors([1e-6] * 256)
