"""The netlist that the benches simulate for a drawn block, from Magic's extraction.

Each npn13G2 gets selft=0 as in the schematic, because Magic's extraction carries only the emitter
count and the kit's default self-heating stalls the transient solver at zero current in the cold.

Every group of devices that meets the rest of the block at one port net or none is left out: the
shorted dummies, which LVS drops as well, and the array's dummy units, whose only inner node lies
between a sink and a cascode that are both held off. Such a group carries no current and costs
solver time. The wiring capacitors of its inner nodes go with it, a few aF of coupling each.
"""

import argparse
import re
from pathlib import Path

TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
             "npn13g2": 4, "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2}


def element_nets(words, line):
    """Terminal nets of a device or wiring element line."""
    if words[0][0] in "cCrR":
        return words[1:3]
    model = next((word for word in words[1:] if word.lower() in TERMINALS), None)
    if model is None:
        raise ValueError(f"unknown device: {line}")
    nets = words[1:1 + TERMINALS[model.lower()]]
    if words[1 + len(nets)] != model:
        raise ValueError(f"terminals of {words[0]} do not end at its model: {line}")
    return nets


def isolated(elements, ports):
    """Indices of the devices in groups that touch fewer than two port nets, and of the wiring
    capacitors on their inner nets; elements is a list of (is_device, nets)."""
    parent = list(range(len(elements)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # devices that share an inner net form one group
    first_on = {}
    devices = [index for index, (is_device, _) in enumerate(elements) if is_device]
    for index in devices:
        for net in elements[index][1]:
            if net in ports:
                continue
            if net in first_on:
                parent[root(index)] = root(first_on[net])
            else:
                first_on[net] = index

    touched = {}
    for index in devices:
        touched.setdefault(root(index), set()).update(net for net in elements[index][1] if net in ports)
    dropped = {index for index in devices if len(touched[root(index)]) < 2}
    inner = {net for index in dropped for net in elements[index][1] if net not in ports}
    wiring = [index for index, (is_device, _) in enumerate(elements) if not is_device]
    return dropped | {index for index in wiring if inner & set(elements[index][1])}


def simulated(text):
    """Magic's netlist text with selft=0 on each npn13G2 and the isolated groups left out."""
    lines = text.splitlines()
    ports, elements, where = set(), [], []
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = set(words[2:])
        elif words and words[0][0] in "xXcCrR":
            elements.append((words[0][0] in "xX", element_nets(words, line)))
            where.append(number)
    if not elements:
        raise ValueError("no device in the netlist")
    if not ports:
        raise ValueError("no .subckt line with ports")

    dropped_lines = {where[index] for index in isolated(elements, ports)}
    out, npn, dropped = [], 0, 0
    for number, line in enumerate(lines):
        if number in dropped_lines:
            dropped += line.split()[0][0] in "xX"
            continue
        words = line.split()
        if words and words[0][0] in "xX" and re.search(r"\snpn13g2(\s|$)", line, re.IGNORECASE):
            if re.search(r"\bselft=", line, re.IGNORECASE):
                raise ValueError(f"{words[0]} already sets selft")
            line += " selft=0"
            npn += 1
        out.append(line)
    return "\n".join(out) + "\n", npn, dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("magic", help="Magic's netlist from signoff extract")
    parser.add_argument("out")
    args = parser.parse_args()
    text, npn, dropped = simulated(Path(args.magic).read_text())
    Path(args.out).write_text(text)
    print(f"{args.out}: selft=0 on {npn} npn13G2, {dropped} isolated devices left out")


if __name__ == "__main__":
    main()
