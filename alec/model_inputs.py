"""Readers of the model's block simulations, and the fits that turn them into model parameters."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+0-9.eE]+"


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_figures(text, names):
    """{name: value} of 'name = value' lines, such as echo prints; each name exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{len(values)} lines '{name} = value', not one")
        found[name] = _number(values[0], name)
    return found


def read_branch_currents(text, prefix, count):
    """Currents of the sources prefix1 ... prefixN from a 'print all' dump of an operating point."""
    currents = {}
    for index, value in re.findall(rf"^\s*{re.escape(prefix)}(\d+)#branch\s*=\s*(\S+)\s*$", text,
                                   re.MULTILINE | re.IGNORECASE):
        currents[int(index)] = _number(value, f"{prefix}{index}")
    if sorted(currents) != list(range(1, count + 1)):
        raise ValueError(f"{len(currents)} currents of {prefix}1 to {prefix}{count}, not {count}")
    return np.array([currents[index] for index in range(1, count + 1)])


def read_table(path, columns):
    """Rows of a wrdata file with the given number of columns, as a rows x columns array."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ValueError(f"{path}:{number}: {len(words)} columns, not {columns}")
        rows.append([_number(word, f"{path}:{number}") for word in words])
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, not a table")
    return np.array(rows)


def read_spectrum(path, frequency=None):
    """Frequencies and values of a two-column wrdata file; with frequency given, the grid must match it."""
    table = read_table(path, 2)
    if frequency is not None and (len(frequency) != len(table)
                                  or not np.allclose(table[:, 0], frequency, rtol=1e-6)):
        raise ValueError(f"{path}: frequencies differ from the other spectra")
    return table[:, 0], table[:, 1]


def device_lines(netlist, subcircuit):
    """Device lines (instance name, nodes and parameters, as words) of one subcircuit of a netlist."""
    joined = re.sub(r"\n[ \t]*\+", " ", netlist)
    lines, inside = [], False
    for line in joined.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            lines.append(words)
    return lines


def unit_devices(netlist):
    """Model and parameters of the unit sink (gate on vgn) and cascode (gate on vcn) of the array.

    The extracted array holds its devices in alec_sinks, the schematic in alec_sinks_unit.
    """
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist.lower(), re.MULTILINE))
    found = {}
    for subcircuit in ("alec_sinks", "alec_sinks_unit"):
        for words in device_lines(netlist, subcircuit):
            if len(words) > 5 and words[2].lower() in ("vgn", "vcn") and words[5].lower() not in defined:
                found.setdefault(words[2].lower(), (words[5], " ".join(words[6:])))
    if sorted(found) != ["vcn", "vgn"]:
        raise ValueError("no array device with its gate on vgn and one on vcn")
    return found["vgn"], found["vcn"]


def units_include(netlist, count):
    """Netlist of count single units, drains on seg through the 0 V sources vunit1 ... vunitN."""
    (sink_model, sink_parameters), (cascode_model, cascode_parameters) = unit_devices(netlist)
    lines = []
    for index in range(1, count + 1):
        lines += [f"xsink{index} source{index} vgn 0 0 {sink_model} {sink_parameters}",
                  f"xcascode{index} drain{index} vcn source{index} 0 {cascode_model} {cascode_parameters}",
                  f"vunit{index} seg drain{index} 0"]
    return "\n".join(lines) + "\n"


def resistance(text, source):
    """Resistance with 1 V across it, from an operating-point dump of the 0 V source at its far end."""
    current = read_figures(text, [f"{source}#branch"])[f"{source}#branch"]
    if current == 0:
        raise ValueError(f"no current through {source}")
    return 1 / abs(current)


def relative_sigma(currents):
    """Sample standard deviation over mean."""
    if len(currents) < 2 or np.mean(currents) <= 0:
        raise ValueError("fewer than two currents, or a mean that is not positive")
    return float(np.std(currents, ddof=1) / np.mean(currents))


def slope(x, y):
    """Least-squares slope of y against x."""
    if len(x) < 2 or np.ptp(x) == 0:
        raise ValueError("no spread in x to fit a slope")
    return float(np.polyfit(x, y, 1)[0])
