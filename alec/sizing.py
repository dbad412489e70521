"""Device sizes of ALEC from the gm/ID tables and the budgets, printed beside the netlist's sizes."""

import argparse
import math
import re
from pathlib import Path

from alec import gmid

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

UNIT_CURRENT = 10e-6
BRANCH_CURRENT = 10e-6
PTAT_SHARE = 0.39
VBE = 0.69
RPPD_SHEET = 260.0
RHIGH_SHEET = 1360.0
CORNER_HZ = 800.0
FILTER_CAP = 100e-12
GATE_CAP = 7e-12
UNIT_AREA_UM2 = 7.0

# block file, instance, device, length um, current, gm/ID, reason
TRANSISTORS = [
    ("alec_sinks", "xmsink", "sg13_hv_nmos", 2.0, UNIT_CURRENT, 6.0, "unit sink, thermal noise and 2% matching"),
    ("alec_sinks", "xmcasc", "sg13_hv_nmos", 0.5, UNIT_CURRENT, 8.0, "unit cascode, 0.25 V of saturation budget"),
    ("alec_core", "xmna", "sg13_hv_nmos", 2.0, BRANCH_CURRENT, 18.0, "core pair in weak inversion, loop gain"),
    ("alec_core", "xmpa", "sg13_hv_pmos", 2.0, BRANCH_CURRENT, 4.6, "core source unit, low gm for low noise"),
    ("alec_core", "xmca", "sg13_hv_pmos", 0.5, BRANCH_CURRENT, 8.0, "core cascode unit, 0.25 V of saturation"),
]


def netlist_size(block, instance):
    text = (ROOT / "spice" / f"{block}.sp").read_text()
    match = re.search(rf"^{instance}\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", text, re.M | re.I)
    if not match:
        raise ValueError(f"no sized instance {instance} in spice/{block}.sp")
    return float(match[1]), float(match[2])


def rows(tables):
    for block, instance, device, length, current, gm_id, reason in TRANSISTORS:
        point = gmid.at_gm_id(gmid.load(tables, device, length), gm_id)
        width = current / point["id_a_per_um"]
        drawn_width, drawn_length = netlist_size(block, instance)
        yield (f"{block}.{instance}", f"gm/ID {gm_id:g} at {current * 1e6:g} uA, L {length:g}",
               f"W {width:.3g} um (Vgs {point['vgs_v']:.3f} V)", f"W {drawn_width:g} L {drawn_length:g}", reason)

    area = 4.0 * 2.0
    yield ("alec_sinks.xmsink", f"W L at least {UNIT_AREA_UM2:g} um2", f"{area:g} um2", "", "sigma(I)/I of 2% at slow_cold")

    thermal = BOLTZMANN * 300.15 / CHARGE
    r1 = thermal * math.log(4) / (PTAT_SHARE * BRANCH_CURRENT)
    r2 = VBE / ((1 - PTAT_SHARE) * BRANCH_CURRENT)
    yield ("alec_core.xr1", f"VT ln4 over {PTAT_SHARE * BRANCH_CURRENT * 1e6:.2g} uA",
           f"{r1 / 1e3:.3g} kOhm, rppd L {r1 / RPPD_SHEET:.3g} um at W 1", "", "PTAT share of the branch")
    yield ("alec_core.xr2a", f"VBE over {(1 - PTAT_SHARE) * BRANCH_CURRENT * 1e6:.2g} uA",
           f"{r2 / 1e3:.3g} kOhm, rppd L {r2 / RPPD_SHEET:.3g} um at W 1", "", f"R1/R2 = {r1 / r2:.3f}")
    resistor = 1 / (2 * math.pi * CORNER_HZ * (FILTER_CAP + GATE_CAP))
    yield ("alec_bias.xrf", f"corner {CORNER_HZ:g} Hz with {(FILTER_CAP + GATE_CAP) * 1e12:g} pF",
           f"{resistor / 1e6:.3g} MOhm, rhigh {resistor / RHIGH_SHEET:.0f} squares", "", "gate filter")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args()
    header = ("device", "target", "from the tables", "netlist", "reason")
    found = [header, *rows(args.tables)]
    widths = [max(len(row[column]) for row in found) for column in range(len(header))]
    for row in found:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


if __name__ == "__main__":
    main()
