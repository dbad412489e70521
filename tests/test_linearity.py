from pathlib import Path

import pytest

from alec import linearity, steps

CASES = Path(__file__).parent / "cases"
SCHEDULE = steps.ramp_schedule()
END_S = SCHEDULE[-1][0] + steps.HOLD_S
WINDOW_S = 4e-9
HOLD_WINDOW_S = 0.1e-6


def read(name):
    times, currents = steps.read_current(CASES / name)
    return linearity.readings(SCHEDULE, times, currents, END_S, WINDOW_S, HOLD_WINDOW_S)


def figures(name):
    return linearity.figures(read(name)[0])


def hold_error(name):
    return linearity.worst(linearity.hold_errors(*read(name)))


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
        linearity.readings(schedule, times, currents, END_S, WINDOW_S, HOLD_WINDOW_S)


def test_schedule_without_the_holds_fails():
    times, currents = steps.read_current(CASES / "step.dat")
    with pytest.raises(ValueError, match="held codes"):
        linearity.readings(SCHEDULE[:256], times, currents, END_S, WINDOW_S, HOLD_WINDOW_S)


def test_settled_readings_give_no_hold_error():
    assert hold_error("bow.dat") == pytest.approx(0.0, abs=1e-9)
    assert hold_error("step.dat") == pytest.approx(0.0, abs=1e-9)


def test_common_gain_and_offset_give_no_hold_error():
    stepped, held = read("hold_gain.dat")
    assert held[255] == pytest.approx(1.03 * 2.55e-3 + 2e-6, rel=1e-9)
    assert hold_error("hold_gain.dat") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name, expected", [("hold_high.dat", 0.3), ("hold_low.dat", -0.3)])
def test_worst_hold_error_in_either_order(name, expected):
    assert hold_error(name) == pytest.approx(expected, abs=1e-6)


def test_hold_error_counts_inl_and_dnl():
    stepped = [code * 10e-6 for code in range(256)]
    held = {code: code * 10e-6 for code in steps.HOLD_CODES}
    held[127] += 0.05 * 10e-6
    assert sorted(linearity.hold_errors(stepped, held)) == pytest.approx([-0.05] + [0.0] * 13 + [0.05], abs=1e-9)
    held[128] += 0.05 * 10e-6
    assert sorted(linearity.hold_errors(stepped, held)) == pytest.approx([0.0] * 13 + [0.05] * 2, abs=1e-9)


@pytest.mark.parametrize("name, expected", [("bow.dat", 2.55), ("hold_gain.dat", 1.03 * 2.55 + 2e-3)])
def test_full_scale_is_the_held_code_255(name, expected):
    assert linearity.full_scale_ma(read(name)[1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("held, words", [({0: 0.0, 254: 2.54e-3}, "must be held"),
                                         ({255: float("nan")}, "not a positive"),
                                         ({255: -2.55e-3}, "not a positive")])
def test_bad_full_scale_fails(held, words):
    with pytest.raises(ValueError, match=words):
        linearity.full_scale_ma(held)


def test_short_hold_record_fails():
    with pytest.raises(ValueError, match="outside the trace"):
        read("hold_short.dat")


def test_hold_without_an_end_point_fails():
    stepped = [code * 10e-6 for code in range(256)]
    with pytest.raises(ValueError, match="must be held"):
        linearity.hold_errors(stepped, {code: code * 10e-6 for code in steps.HOLD_CODES if code != 255})


def test_flat_curve_fails():
    with pytest.raises(ValueError):
        linearity.errors([1e-6] * 256)
