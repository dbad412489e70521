"""DNL and INL of a DAC transfer curve, against the end-point line."""

import math
from pathlib import Path

from alec import steps

CODES = 256
THERMOMETER_SEGMENTS = 15
BINARY_SEGMENTS = 4

# averaging windows of a stepped reading and of a held one
STEP_WINDOW_S = 4e-9
HOLD_WINDOW_S = 0.1e-6


def split(schedule, holds=steps.HOLD_CODES):
    """The stepped rows and the held rows of a schedule that ends on the held codes."""
    stepped, held = schedule[:-len(holds)], schedule[-len(holds):]
    if len(schedule) <= len(holds) or [code for _, code in held] != list(holds):
        raise ValueError(f"the schedule does not end on the held codes {list(holds)}")
    return stepped, held


def transfer(schedule, times, currents, end_s, window):
    """Current of each code 0 to 255, read at the end of the interval in which the schedule holds it."""
    held = dict(steps.held_currents(schedule, times, currents, end_s, window))
    if sorted(held) != list(range(CODES)) or len(schedule) != CODES:
        raise ValueError("the schedule does not hold every code exactly once")
    return [held[code] for code in range(CODES)]


def read_segments(path):
    """The 19 segment currents of a wrdata record, st1 to st15 and then sb0 to sb3."""
    words = Path(path).read_text().split()
    try:
        # wrdata writes each vector as a pair of scale and value
        values = [float(word) for word in words[1::2]]
    except ValueError:
        raise ValueError(f"{path}: a segment current is not a number") from None
    if len(values) != THERMOMETER_SEGMENTS + BINARY_SEGMENTS or len(words) % 2:
        raise ValueError(f"{path}: {len(words)} words, not 19 pairs of scale and current")
    return values[:THERMOMETER_SEGMENTS], values[THERMOMETER_SEGMENTS:]


def segment_transfer(thermometer, binary):
    """Current of each code 0 to 255 summed from the segment currents.

    thermometer holds st1 to st15, binary holds sb0 to sb3 (1, 2, 4 and 8 units).
    """
    if len(thermometer) != THERMOMETER_SEGMENTS or len(binary) != BINARY_SEGMENTS:
        raise ValueError(f"{len(thermometer)} thermometer and {len(binary)} binary segments, not 15 and 4")
    if not all(math.isfinite(value) for value in [*thermometer, *binary]):
        raise ValueError("a segment current is not a number")
    currents = []
    for code in range(CODES):
        total = sum(thermometer[:code >> 4])
        total += sum(binary[bit] for bit in range(BINARY_SEGMENTS) if code >> bit & 1)
        currents.append(total)
    return currents


def readings(schedule, times, currents, end_s, window, hold_window, holds=steps.HOLD_CODES):
    """Stepped currents of codes 0 to 255, and {code: current} of the held codes."""
    stepped, held = split(schedule, holds)
    sweep = transfer(stepped, times, currents, held[0][0], window)
    return sweep, dict(steps.held_currents(held, times, currents, end_s, hold_window))


def errors(currents):
    """DNL of codes 1 to 255 and INL of codes 0 to 255, in LSB of the end-point line."""
    if len(currents) != CODES:
        raise ValueError(f"{len(currents)} codes, not {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("full scale does not exceed zero scale")
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, CODES)]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(CODES)]
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def hold_errors(stepped, held):
    """Held minus stepped INL at each held code and DNL at each pair of adjacent held codes, in LSB, each
    set of readings against its own end points, so that a gain common to every code does not count."""
    if len(stepped) != CODES:
        raise ValueError(f"{len(stepped)} stepped codes, not {CODES}")
    if 0 not in held or CODES - 1 not in held:
        raise ValueError("codes 0 and 255 must be held")
    codes = sorted(held)
    pairs = [(code - 1, code) for code in codes if code - 1 in held]

    def line(current):
        lsb = (current[CODES - 1] - current[0]) / (CODES - 1)
        if not lsb > 0:
            raise ValueError("full scale does not exceed zero scale")
        inl = {code: (current[code] - current[0]) / lsb - code for code in codes}
        dnl = {pair: (current[pair[1]] - current[pair[0]]) / lsb - 1 for pair in pairs}
        return inl, dnl

    stepped_inl, stepped_dnl = line(stepped)
    held_inl, held_dnl = line(held)
    return ([held_inl[code] - stepped_inl[code] for code in codes]
            + [held_dnl[pair] - stepped_dnl[pair] for pair in pairs])


def full_scale_ma(held):
    """Settled current of code 255 in mA, from the held readings."""
    if CODES - 1 not in held:
        raise ValueError("code 255 must be held")
    current = held[CODES - 1]
    if not math.isfinite(current) or not current > 0:
        raise ValueError(f"full scale of {current} A is not a positive sink current")
    return current * 1e3


def figures(currents):
    dnl, inl = errors(currents)
    return {"dnl_lsb": abs(worst(dnl)), "inl_lsb": abs(worst(inl)),
            "dnl_signed_lsb": worst(dnl), "inl_signed_lsb": worst(inl),
            "lsb_ua": (currents[-1] - currents[0]) / (CODES - 1) * 1e6}
