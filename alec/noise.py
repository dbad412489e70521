"""Per-device output noise, as ngspice prints the noise plot of a one-point .noise run."""

import math
import re

from alec import model_inputs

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


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """Value of a SPICE number such as 57.52u or 5.752e-05."""
    match = SPICE_NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def devices(netlist, subcircuit):
    """(instance, model, {parameter: text}) of each subcircuit call in one subcircuit, in lower case.

    Shorted dummies (every terminal on one net) are left out, as they carry no signal.
    """
    found = []
    for words in model_inputs.device_lines(re.sub(r"[ \t]*=[ \t]*", "=", netlist), subcircuit):
        nodes = [word.lower() for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if len(set(nodes[1:-1])) > 1:
            found.append((nodes[0], nodes[-1], parameters))
    return found


def size_of(parameters, where):
    try:
        return spice_number(parameters["w"]), spice_number(parameters["l"])
    except KeyError:
        raise ValueError(f"{where} has no w or l") from None


def strip_size(netlist, subcircuit, prefix):
    """Model, width and length of the devices named prefix...; every one must have the same."""
    sizes = {(model, *size_of(parameters, name)) for name, model, parameters in devices(netlist, subcircuit)
             if name.startswith(prefix)}
    if len(sizes) != 1:
        raise ValueError(f"{len(sizes)} sizes of {prefix}* in {subcircuit}, not one")
    return sizes.pop()


def devices_of_size(netlist, subcircuit, model, width, length):
    """Instance names of the devices of one model and size in a subcircuit."""
    return [name for name, found, parameters in devices(netlist, subcircuit)
            if found == model and all(math.isclose(value, wanted, rel_tol=1e-3) for value, wanted
                                      in zip(size_of(parameters, name), (width, length)))]


def same_devices(schematic, simulated, subcircuit, prefix):
    """Names in the simulated netlist of the schematic's devices prefix..., found by model and size.

    An extracted netlist renames its devices, so they are matched by size, and the count must be
    the schematic's so that another device of that size is never taken for one of them.
    """
    model, width, length = strip_size(schematic, subcircuit, prefix)
    wanted = len(devices_of_size(schematic, subcircuit, model, width, length))
    names = devices_of_size(simulated, subcircuit, model, width, length)
    if len(names) != wanted:
        raise ValueError(f"{len(names)} {model} devices of w={width:.4g} l={length:.4g} in the simulated "
                         f"{subcircuit}, not the schematic's {wanted}")
    return names


def filter_resistor(schematic, simulated, bias):
    """Instance paths of R_f's strips (xrf_* in the bias block's schematic) under the bias block's path."""
    return [f"{bias}.{name}" for name in same_devices(schematic, simulated, "alec_bias", "xrf_")]
