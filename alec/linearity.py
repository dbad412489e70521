"""DNL and INL of a DAC transfer curve, against the end-point line."""

from alec import steps

CODES = 256


def transfer(schedule, times, currents, end_s, window):
    """Current of each code 0 to 255, read at the end of the interval in which the schedule holds it."""
    held = dict(steps.held_currents(schedule, times, currents, end_s, window))
    if sorted(held) != list(range(CODES)) or len(schedule) != CODES:
        raise ValueError("the schedule does not hold every code exactly once")
    return [held[code] for code in range(CODES)]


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


def figures(currents):
    dnl, inl = errors(currents)
    return {"dnl_lsb": abs(worst(dnl)), "inl_lsb": abs(worst(inl)),
            "dnl_signed_lsb": worst(dnl), "inl_signed_lsb": worst(inl),
            "lsb_ua": (currents[-1] - currents[0]) / (CODES - 1) * 1e6}
