"""Per-device output noise, as ngspice prints the noise plot of a one-point .noise run."""

import math
import re

LINE = re.compile(r"^\s*onoise_(\S+)\s*=\s*(\S+)\s*$")
TOTAL = "spectrum"


def read_contributions(path):
    """{device: density} of each device, and the total density; component vectors of a device are left out."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: not a number in {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{path}: bad density in {line.strip()!r}")
            found[match[1]] = value
    if TOTAL not in found:
        raise ValueError(f"{path}: no onoise_spectrum line")
    total = found.pop(TOTAL)
    devices = {name: value for name, value in found.items() if not _is_component(name, found)}
    if not devices:
        raise ValueError(f"{path}: no device contributions")
    return devices, total


def _is_component(name, found):
    """A component vector carries its device's name and a suffix after an underscore."""
    start = name.rfind(".") + 1
    return any(name[:index] in found for index in range(start, len(name)) if name[index] == "_")


def path_of(device):
    """Instance path of a device name such as n.xdut.xbias.xrf.nr1 (its kind letter dropped)."""
    return device.split(".", 1)[1] if "." in device else device


def share(devices, total, prefixes):
    """Density and share of the noise power of the devices under any of the instance prefixes."""
    chosen = [value for name, value in devices.items()
              if any(path_of(name) == prefix or path_of(name).startswith(prefix + ".") for prefix in prefixes)]
    if not chosen:
        raise ValueError(f"no device under {', '.join(prefixes)}")
    power = sum(value ** 2 for value in chosen)
    return math.sqrt(power), 100 * power / total ** 2
