"""Figures of a change of the temperature setting at code 255: settling, band and bypass."""

import re

from alec import steps

SETTLE_RATIO = 0.01
LEVEL = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LEVEL_NAMES = ("fs_from", "fs_to", "supply", "switch_up_s", "switch_down_s")


def read_levels(path):
    """The settled values, supply and switch times that the deck printed as name = value lines."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LEVEL.match(line)
            if match and match[1].lower() in LEVEL_NAMES:
                found[match[1].lower()] = float(match[2])
    missing = [name for name in LEVEL_NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if found["fs_from"] <= 0 or found["fs_to"] <= 0 or found["supply"] <= 0:
        raise ValueError(f"{path}: full scale and supply must be positive")
    if not 0 < found["switch_up_s"] < found["switch_down_s"]:
        raise ValueError(f"{path}: the setting must change up before it changes back")
    return found


def read_trace(path):
    """(times, currents, bypass voltages) of wrdata's time, i(vsense), time, v(byp) columns."""
    rows = steps.read_rows(path, 4)
    if any(row[0] != row[2] for row in rows):
        raise ValueError(f"{path}: the two time columns differ")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def settle_time(times, currents, start, end, target):
    """Time from start until the current stays within SETTLE_RATIO of target, up to end."""
    inside = [(time, current) for time, current in zip(times, currents) if start <= time <= end]
    if len(inside) < 2:
        raise ValueError(f"fewer than two points from {start:g} to {end:g} s")
    errors = [abs(current / target - 1) - SETTLE_RATIO for _, current in inside]
    if errors[-1] > 0:
        return inside[-1][0] - start
    last = max((index for index, error in enumerate(errors) if error > 0), default=None)
    if last is None:
        return 0.0
    (time0, _), (time1, _) = inside[last], inside[last + 1]
    crossing = time0 + (time1 - time0) * errors[last] / (errors[last] - errors[last + 1])
    return crossing - start


def figures(levels, trace):
    times, currents, bypass = trace
    fs_from, fs_to = levels["fs_from"], levels["fs_to"]
    up, down = levels["switch_up_s"], levels["switch_down_s"]
    if times[-1] <= down:
        raise ValueError("the record ends before the setting changes back")
    settle_up = settle_time(times, currents, up, down, fs_to)
    settle_down = settle_time(times, currents, down, times[-1], fs_from)

    lsb = min(fs_from, fs_to) / 255
    low, high = min(fs_from, fs_to) - lsb, max(fs_from, fs_to) + lsb
    outside = max(max(low - current, current - high, 0.0) for current in currents)
    return {
        "settle_up_us": settle_up * 1e6,
        "settle_down_us": settle_down * 1e6,
        "settle_us": max(settle_up, settle_down) * 1e6,
        "band_lsb": outside / lsb,
        "byp_fraction": max(0.0, max(bypass)) / levels["supply"],
        "step_pct": (fs_to / fs_from - 1) * 100,
    }
