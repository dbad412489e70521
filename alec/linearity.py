"""DNL and INL of a DAC transfer curve, against the end-point line."""

import math

CODES = 256


def read_sweep(path):
    """Read (code, current) rows as ngspice's wrdata writes them; every code 0 to 255 exactly once, in order."""
    currents = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith(("#", "*")):
                continue
            if len(words) < 2:
                raise ValueError(f"{path}:{number}: expected a code and a current, got {line.strip()!r}")
            try:
                code, current = float(words[0]), float(words[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not (math.isfinite(code) and math.isfinite(current)):
                raise ValueError(f"{path}:{number}: not a finite value in {line.strip()!r}")
            if abs(code - len(currents)) > 1e-3:
                raise ValueError(f"{path}:{number}: code {code:g} where {len(currents)} was due")
            currents.append(current)
    if len(currents) != CODES:
        raise ValueError(f"{path}: {len(currents)} codes, not {CODES}")
    return currents


def read_staircase(path):
    """Currents of codes 0 to 255 from wrdata rows of time, code, time, current, each code read at the
    last time point that it holds."""
    last = {}
    previous_code, previous_time = -1, -math.inf
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != 4 or values[0] != values[2] or not all(map(math.isfinite, values)):
                raise ValueError(f"{path}:{number}: expected time, code, time, current")
            time, level, _, current = values
            code = round(level)
            if abs(level - code) > 1e-6 or time < previous_time or code < previous_code:
                raise ValueError(f"{path}:{number}: code {level:g} at {time:g} s is out of order")
            last[code] = current
            previous_code, previous_time = code, time
    missing = [code for code in range(CODES) if code not in last]
    if missing:
        raise ValueError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return [last[code] for code in range(CODES)]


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
