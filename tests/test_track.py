import math
from pathlib import Path

import pytest

from alec import track

CASES = Path(__file__).parent / "cases" / "track"
FLAT = 2.55e-3
TOP = 2.356e-3
UP = 20e-6
DOWN = 2.07e-3
END = 4.12e-3
TAU = 300e-6
LEVELS = {"fs_from": FLAT, "fs_to": TOP, "supply": 3.0, "switch_up_s": UP, "switch_down_s": DOWN}


def trace(tau_up=TAU, tau_down=TAU, first=FLAT, second=TOP, bump=None, bypass=0.0):
    times = [index * 2e-6 for index in range(int(END / 2e-6) + 1)]
    currents = []
    for time in times:
        if time < UP:
            current = first
        elif time < DOWN:
            current = second + (first - second) * math.exp(-(time - UP) / tau_up)
        else:
            reached = second + (first - second) * math.exp(-(DOWN - UP) / tau_up)
            current = first + (reached - first) * math.exp(-(time - DOWN) / tau_down)
        if bump and abs(time - bump[0]) < 1e-9:
            current += bump[1]
        currents.append(current)
    return times, currents, [bypass] * len(times)


def levels(first=FLAT, second=TOP):
    return dict(LEVELS, fs_from=first, fs_to=second)


def expected_settle(step_ratio, tau):
    return tau * math.log(abs(step_ratio) / track.SETTLE_RATIO) * 1e6


def test_exponential_settling_downward_step():
    result = track.figures(levels(), trace())
    assert result["settle_up_us"] == pytest.approx(expected_settle(FLAT / TOP - 1, TAU), abs=3)
    assert result["settle_down_us"] == pytest.approx(expected_settle(TOP / FLAT - 1, TAU), abs=3)
    assert result["band_lsb"] == 0
    assert result["byp_fraction"] == 0
    assert result["step_pct"] == pytest.approx((TOP / FLAT - 1) * 100)


def test_upward_step_has_the_sign_of_the_change():
    result = track.figures(levels(TOP, FLAT), trace(first=TOP, second=FLAT))
    assert result["step_pct"] > 0
    assert result["settle_up_us"] == pytest.approx(expected_settle(TOP / FLAT - 1, TAU), abs=3)


def test_longer_settling_is_picked_in_either_order():
    slow_up = track.figures(levels(), trace(tau_up=400e-6, tau_down=100e-6))
    slow_down = track.figures(levels(), trace(tau_up=100e-6, tau_down=400e-6))
    assert slow_up["settle_us"] == pytest.approx(slow_up["settle_up_us"])
    assert slow_down["settle_us"] == pytest.approx(slow_down["settle_down_us"])
    assert slow_up["settle_us"] > 2 * slow_up["settle_down_us"]
    assert slow_down["settle_us"] > 2 * slow_down["settle_up_us"]


def test_unsettled_segment_counts_to_its_end():
    result = track.figures(levels(), trace(tau_up=2e-3))
    assert result["settle_up_us"] == pytest.approx((DOWN - UP) * 1e6, abs=3)


def test_dip_below_the_band_in_lsb():
    lsb = TOP / 255
    reached = TOP + (FLAT - TOP) * math.exp(-(40e-6 - UP) / TAU)
    result = track.figures(levels(), trace(bump=(40e-6, TOP - 3 * lsb - reached)))
    assert result["band_lsb"] == pytest.approx(2, rel=1e-6)


def test_rise_above_the_band_in_lsb():
    lsb = TOP / 255
    result = track.figures(levels(), trace(bump=(10e-6, 3 * lsb)))
    assert result["band_lsb"] == pytest.approx(2, rel=1e-6)


def test_bypass_as_a_fraction_of_the_supply():
    assert track.figures(levels(), trace(bypass=1.5))["byp_fraction"] == pytest.approx(0.5)


def test_levels_read_from_the_deck_print():
    assert track.read_levels(CASES / "levels.txt") == pytest.approx(LEVELS)


def test_missing_level_fails():
    with pytest.raises(ValueError, match="switch_down_s"):
        track.read_levels(CASES / "levels_missing.txt")


def test_garbled_trace_fails():
    with pytest.raises(ValueError, match="not a number"):
        track.read_trace(CASES / "trace_garbled.dat")


def test_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        track.read_trace(CASES / "absent.dat")


def test_record_ending_before_the_change_back_fails():
    times, currents, bypass = trace()
    kept = [index for index, time in enumerate(times) if time < DOWN]
    short = ([times[i] for i in kept], [currents[i] for i in kept], [bypass[i] for i in kept])
    with pytest.raises(ValueError, match="ends before"):
        track.figures(levels(), short)
