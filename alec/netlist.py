"""The netlist that the benches simulate for a drawn block, from Magic's extraction.

Each npn13G2 gets selft=0 as in the schematic, because Magic's extraction carries only the emitter
count and the kit's default self-heating stalls the transient solver at zero current in the cold.
Devices with every terminal on one net (the shorted dummies, which LVS drops as well) are left out,
as they carry no current and cost solver time.
"""

import argparse
import re
from pathlib import Path

TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
             "npn13g2": 4, "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2}


def simulated(text):
    """Magic's netlist text with selft=0 on each npn13G2 and the shorted devices left out."""
    lines, npn, dropped = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            lines.append(line)
            continue
        model = next((word for word in words[1:] if word.lower() in TERMINALS), None)
        if model is None:
            raise ValueError(f"unknown device: {line}")
        nets = words[1:1 + TERMINALS[model.lower()]]
        if words[1 + len(nets)] != model:
            raise ValueError(f"terminals of {words[0]} do not end at its model: {line}")
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if model.lower() == "npn13g2":
            if re.search(r"\bselft=", line, re.IGNORECASE):
                raise ValueError(f"{words[0]} already sets selft")
            line += " selft=0"
            npn += 1
        lines.append(line)
    if npn == 0:
        raise ValueError("no npn13G2 in the netlist")
    return "\n".join(lines) + "\n", npn, dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("magic", help="Magic's netlist from signoff extract")
    parser.add_argument("out")
    args = parser.parse_args()
    text, npn, dropped = simulated(Path(args.magic).read_text())
    Path(args.out).write_text(text)
    print(f"{args.out}: selft=0 on {npn} npn13G2, {dropped} shorted devices left out")


if __name__ == "__main__":
    main()
