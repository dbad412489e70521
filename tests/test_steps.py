import math
from pathlib import Path

import pytest

from alec import steps

SCHEDULE = steps.read_schedule(Path(__file__).parent.parent / "benches" / "system_codes.txt")
LSB = 10e-6
TAU = 50e-9
LATENCY = 20e-9
RESET_AT = 36.505e-6
END = 38e-6


def trace(current_of=lambda code: code * LSB, reset_at=RESET_AT):
    changes = [(time + LATENCY, code) for time, code in SCHEDULE] + [(reset_at, 0)]
    times = [index * 5e-9 for index in range(int(END / 5e-9) + 1)]
    currents, level = [], 0.0
    for time in times:
        past = [(start, code) for start, code in changes if start <= time]
        if len(past) >= 2:
            start, code = past[-1]
            before = current_of(past[-2][1])
            level = current_of(code) + (before - current_of(code)) * math.exp(-(time - start) / TAU)
        currents.append(level)
    resets = [0.0 if time < 0.3e-6 or time > reset_at else 1.2 for time in times]
    return times, currents, resets


def test_ideal_steps():
    result = steps.figures(SCHEDULE, trace())
    assert result["fs_ma"] == pytest.approx(2.55, rel=1e-3)
    assert result["code_errors"] == 0
    assert result["step_settle_us"] == pytest.approx((LATENCY + TAU * math.log(255)) * 1e6, abs=0.01)
    assert result["codes_checked"] == len(SCHEDULE) + 1


def test_code_off_the_line_counts():
    result = steps.figures(SCHEDULE, trace(lambda code: (code + (1.5 if code == 4 else 0)) * LSB))
    assert result["code_errors"] == 1
    result = steps.figures(SCHEDULE, trace(lambda code: (code + (1.5 if code == 128 else 0)) * LSB))
    assert result["code_errors"] == 2


def test_step_the_wrong_way_counts():
    shifted = {63: 0.6, 64: -0.6}
    result = steps.figures(SCHEDULE, trace(lambda code: (code + shifted.get(code, 0)) * LSB))
    assert result["code_errors"] == 1


def test_reset_that_does_not_clear_counts():
    times, currents, resets = trace()
    currents = [value if time < RESET_AT else 2.55e-3 for time, value in zip(times, currents)]
    assert steps.figures(SCHEDULE, (times, currents, resets))["code_errors"] == 2


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "system.dat"
    path.write_text(" 0 1e-6 0 1.2\n 1e-9 2e-6x 1e-9 1.2\n")
    with pytest.raises(ValueError, match="not a number"):
        steps.read_trace(path)


def test_short_trace_fails(tmp_path):
    path = tmp_path / "system.dat"
    path.write_text(" 0 1e-6 0 1.2\n")
    with pytest.raises(ValueError, match="only 1 points"):
        steps.read_trace(path)


def test_schedule_with_bad_state_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0u 0s 0s 0s 0s 0s 0s 0s Uu\n")
    with pytest.raises(ValueError, match="0s or 1s"):
        steps.read_schedule(path)


def test_ramp_schedule_round_trip(tmp_path):
    rows = steps.ramp_schedule()
    path = tmp_path / "codes.txt"
    steps.write_schedule(path, rows, rows[-1][0] + steps.HOLD_S)
    read = steps.read_schedule(path)
    assert [code for _, code in read] == list(range(1, 256)) + [0] + list(steps.HOLD_CODES)
    assert [time for time, _ in read] == pytest.approx([time for time, _ in rows], abs=1e-12)
    assert read[256][0] - read[255][0] == pytest.approx(steps.ZERO_S)
    assert read[257][0] - read[256][0] == pytest.approx(steps.HOLD_S)
    assert steps.record_end(path) == pytest.approx(255 * steps.PERIOD_S + steps.ZERO_S + 10 * steps.HOLD_S)
    cards = path.with_suffix(".inc").read_text()
    assert cards.count("pwl(") == 19
    assert cards.split("vb1 ")[0].count("n {vddl") == 2 * (255 + 7)


def test_held_currents_reads_the_end_of_each_code():
    schedule = [(0.0, 1), (60e-9, 2), (120e-9, 0)]
    times = [index * 1e-9 for index in range(301)]
    currents = [(10e-6 if time <= 60.5e-9 else 20e-6 if time <= 120.5e-9 else 0.0) + 5e-6 * math.exp(-time / 5e-9)
                for time in times]
    held = steps.held_currents(schedule, times, currents, 300e-9, 4e-9)
    assert [code for code, _ in held] == [1, 2, 0]
    assert [value for _, value in held] == pytest.approx([10e-6, 20e-6, 0.0], abs=1e-9)


def test_garbled_current_fails(tmp_path):
    path = tmp_path / "linearity.dat"
    path.write_text("".join(f" {index}e-9 1e-6\n" for index in range(150)).replace("77e-9 1e-6", "77e-9 1e-6 3"))
    with pytest.raises(ValueError, match="expected 2 finite numbers"):
        steps.read_current(path)
