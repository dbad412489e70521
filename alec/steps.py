"""Figures of a stepped-code transient: full scale, codes off the line, and step settling."""

import argparse
import math
import re
from pathlib import Path

WINDOW_S = 0.2e-6
FINAL_WINDOW_S = 0.5e-6
LEVEL_RATIO = 0.5
PERIOD_S = 60e-9
ZERO_S = 2e-6
HOLD_S = 24e-6
HOLD_CODES = (0, 1, 15, 16, 127, 128, 239, 240, 254, 255)
ROUNDING_S = 1e-15


def read_schedule(path):
    """(time, code) rows of a d_source file whose eight columns are code[7] to code[0]."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if len(words) != 9 or not words[0].endswith(("u", "n")):
                raise ValueError(f"{path}:{number}: expected a time and eight states, got {line.strip()!r}")
            scale = 1e-6 if words[0].endswith("u") else 1e-9
            time = float(words[0][:-1]) * scale
            if any(word not in ("0s", "1s") for word in words[1:]):
                raise ValueError(f"{path}:{number}: states must be 0s or 1s")
            code = int("".join(word[0] for word in words[1:]), 2)
            if rows and time <= rows[-1][0]:
                raise ValueError(f"{path}:{number}: time does not increase")
            rows.append((time, code))
    if not rows:
        raise ValueError(f"{path}: no codes")
    return rows


def read_rows(path, width):
    """Rows of width numbers, as wrdata writes them, with time in the first column never going back."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith(("*", "#")):
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != width or not all(map(math.isfinite, values)):
                raise ValueError(f"{path}:{number}: expected {width} finite numbers")
            if rows and values[0] < rows[-1][0]:
                raise ValueError(f"{path}:{number}: time goes back")
            rows.append(values)
    if len(rows) < 100:
        raise ValueError(f"{path}: only {len(rows)} points")
    return rows


def read_trace(path):
    """Time, current and reset level from wrdata rows of i(vsense) and v(rst_n)."""
    rows = read_rows(path, 4)
    if any(row[0] != row[2] for row in rows):
        raise ValueError(f"{path}: the two vectors have different time points")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def read_current(path):
    """Time and current from wrdata rows of one vector."""
    rows = read_rows(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def record_end(path):
    """The record length that a generated schedule gives on its first line."""
    first = Path(path).read_text().split("\n", 1)[0]
    match = re.search(r"the record ends at ([\d.]+)n", first)
    if not match:
        raise ValueError(f"{path}: the first line gives no record length")
    return float(match[1]) * 1e-9


def mean(times, values, start, stop):
    """Time average of a piecewise-linear trace over [start, stop]."""
    if not times[0] - ROUNDING_S <= start < stop <= times[-1] + ROUNDING_S:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the trace")
    start, stop = max(start, times[0]), min(stop, times[-1])
    area = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        area += (value_left + value_right) / 2 * (right - left)
    return area / (stop - start)


def intervals(schedule, times, resets):
    """(start, stop, code) of each held code; a reset asserted after release ends the codes and holds 0."""
    high = max(resets)
    released = next((time for time, level in zip(times, resets) if level > LEVEL_RATIO * high), None)
    if released is None:
        raise ValueError("reset is never released")
    asserted = next((time for time, level in zip(times, resets) if time > released and level < LEVEL_RATIO * high),
                    None)
    ends = [time for time, _ in schedule[1:]] + [asserted or times[-1]]
    found = [(start, stop, code) for (start, code), stop in zip(schedule, ends)]
    if asserted is not None:
        found.append((asserted, times[-1], 0))
    return found


def held_currents(schedule, times, currents, end_s, window=WINDOW_S):
    """(code, current) of each scheduled code, the current averaged over the last window before the next."""
    stops = [time for time, _ in schedule[1:]] + [end_s]
    return [(code, mean(times, currents, stop - window, stop)) for (_, code), stop in zip(schedule, stops)]


def ramp_schedule(period_s=PERIOD_S, hold_s=HOLD_S, holds=HOLD_CODES, zero_s=ZERO_S):
    """(time, code) rows that step through codes 1 to 255, one a period, hold code 0 for zero_s, because
    the laser node slews back to the rail at leakage current, and then hold each code of holds for hold_s."""
    rows = [((code - 1) * period_s, code) for code in range(1, 256)]
    rows.append((255 * period_s, 0))
    start = 255 * period_s + zero_s
    return rows + [(start + index * hold_s, code) for index, code in enumerate(holds)]


def write_schedule(path, rows, end_s, edge_s=1e-9, level="vddl"):
    """The schedule as a d_source file, and beside it ngspice PWL sources db0 ... dt15 of the decoded lines."""
    lines = [f"* generated by python3 -m alec.steps; time, code[7] ... code[0]; the record ends at {end_s * 1e9:.6g}n"]
    for time, code in rows:
        states = " ".join("1s" if code >> bit & 1 else "0s" for bit in range(7, -1, -1))
        lines.append(f"{time * 1e9:.6g}n {states}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")

    decoded = {f"b{bit}": [code >> bit & 1 for _, code in rows] for bit in range(4)}
    decoded.update({f"t{line}": [int(code >> 4 >= line) for _, code in rows] for line in range(1, 16)})
    cards = [f"* generated by python3 -m alec.steps: decoded lines of {path.name}, {edge_s * 1e9:g} ns edges"]
    for name, levels in decoded.items():
        points = [f"0 {{{level} * {levels[0]}}}"]
        for (time, _), before, after in zip(rows[1:], levels, levels[1:]):
            if before != after:
                points.append(f"{time * 1e9:.6g}n {{{level} * {before}}} {(time + edge_s) * 1e9:.6g}n {{{level} * {after}}}")
        cards.append(f"v{name} d{name} 0 pwl(" + points[0])
        cards += ["+ " + " ".join(points[index:index + 4]) for index in range(1, len(points), 4)]
        cards.append("+ )")
    path.with_suffix(".inc").write_text("\n".join(cards) + "\n")


def figures(schedule, trace):
    times, currents, resets = trace
    held = intervals(schedule, times, resets)
    samples = [(code, mean(times, currents, stop - WINDOW_S, stop)) for start, stop, code in held]
    zero = next(value for code, value in samples if code == 0)
    full = [value for code, value in samples if code == 255]
    if not full:
        raise ValueError("code 255 is never held")
    lsb = (full[-1] - zero) / 255
    if not lsb > 0:
        raise ValueError("full scale does not exceed zero scale")
    errors = sum(abs(value - zero - code * lsb) > lsb for code, value in samples)
    for (code, value), (previous_code, previous_value) in zip(samples[1:], samples):
        if code != previous_code and (value - previous_value) * (code - previous_code) <= 0:
            errors += 1
    settle = 0.0
    for index in range(1, len(held)):
        start, stop, code = held[index]
        if {code, held[index - 1][2]} != {0, 255}:
            continue
        final = mean(times, currents, stop - FINAL_WINDOW_S, stop)
        outside = [time for time, value in zip(times, currents) if start <= time <= stop and abs(value - final) > lsb]
        settle = max(settle, (outside[-1] - start) if outside else 0.0)
    return {"fs_ma": full[-1] * 1e3, "code_errors": errors, "step_settle_us": settle * 1e6,
            "zero_ua": zero * 1e6, "codes_checked": len(samples)}


def main():
    parser = argparse.ArgumentParser(description="write the code schedule of the linearity bench")
    parser.add_argument("path")
    args = parser.parse_args()
    rows = ramp_schedule()
    write_schedule(args.path, rows, rows[-1][0] + HOLD_S)


if __name__ == "__main__":
    main()
