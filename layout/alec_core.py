"""Layout of the alec_core reference core, written to build/gds/alec_core.gds.

Run with the project's Python from the project root. The kit's PCells and the
picture need KLayout, so the script calls itself under `klayout -zz` for those
two steps and draws everything else with gdstk. `--part NAME` writes one part
alone, with its exported nets labelled, to build/gds/alec_core_NAME.gds.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import box, finish, klayout, mos_gate, run, schematic_devices, shapes, via, write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "alec_core.gds"
DEVICES = ROOT / "build" / "gds" / "alec_core_devices.gds"
PICTURE = ROOT / "doc" / "alec_core_layout.png"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, THICK_OXIDE = (29, 0), (30, 0), (49, 0), (50, 0), (44, 0)
METAL2_PIN, METAL2_TEXT, METAL3_PIN, METAL3_TEXT = (10, 2), (10, 25), (30, 2), (30, 25)

TRUNK_PITCH, TRUNK_WIDTH, PART_GAP = 1.2, 0.6, 4.0

# the left channel, one metal3 trunk a net, outermost first
TRUNKS = ["vdd", "vss", "iref", "icas", "pc", "pg", "ngd", "ng", "ta", "tb", "rb", "h0", "p0", "h1", "p1"]
PORTS = ["vdd", "vss", "iref", "icas", "pg", "pc", "ngd", "ng", "ta", "h0", "p0", "h1", "p1"]

# kit pcell variants of the npn and mos parts: cell name -> (pcell, parameters); the resistor
# part takes its own from the schematic (resistor_devices)
NPN_DEVICES = {  # substrate ties of the npn square, each a unit pitch (5.8 x 6.21 um) less 0.6 um long
    "alec_core_npn_tap_across": ("ptap1", {"w": "5.2u", "l": "0.5u"}),
    "alec_core_npn_tap_along": ("ptap1", {"w": "0.5u", "l": "5.61u"}),
}
MOS_DEVICES = {
    "alec_core_mos_unit": ("pmosHV", {"w": "24u", "l": "12u", "ng": "1"}),
    "alec_core_mos_cascode": ("pmosHV", {"w": "8u", "l": "2u", "ng": "1"}),
    "alec_core_mos_pair": ("nmosHV", {"w": "20u", "l": "2u", "ng": "1"}),
    "alec_core_mos_bias_n": ("nmosHV", {"w": "2u", "l": "2u", "ng": "1"}),
    "alec_core_mos_bias_p": ("pmosHV", {"w": "2u", "l": "2u", "ng": "1"}),
    "alec_core_mos_bias_d": ("pmosHV", {"w": "1u", "l": "4u", "ng": "1"}),
    "alec_core_mos_ntap": ("ntap1", {"w": "4u", "l": "1u"}),
    "alec_core_mos_ptap": ("ptap1", {"w": "4u", "l": "0.5u"}),
    "alec_core_mos_cap": ("cmim", {"w": "40u", "l": "40u"}),
}


# Each part returns its cell and its exports, a list of (net, y0, y1): a metal2 stub of that
# height that reaches the part's left edge at x = 0. Nothing else of the part lies at x < 0.
# Each part ties its own wells and substrate and draws its own thick-oxide marker.


def npn_square(kit):
    """Q1 and Q2 in one common-centroid square with a ring of dummies."""
    import gdstk

    npn, across, along = kit["npn13G2"], kit["alec_core_npn_tap_across"], kit["alec_core_npn_tap_along"]
    columns, rows = 16, 10
    track, strap_x, tap_gap, tap_y0 = 2.0, -1.35, 0.6, 4.5
    bus = {"vss": (0.5, 2.0), "ta": (2.6, 3.2), "rb": (3.8, 4.4)}
    ties = {"ta": (2.0, 2.6), "rb": (1.0, 1.6)}
    exports = [("vss", 0.0, 0.8), ("ta", 1.3, 2.1), ("rb", 2.6, 3.4)]

    # terminals from the pins and their text
    pins = shapes(npn, (8, 2)) + shapes(npn, METAL2_PIN)
    pin = {
        label.text: next(b for b in pins if b[0][0] <= label.origin[0] <= b[1][0] and b[0][1] <= label.origin[1] <= b[1][1])
        for label in npn.get_labels(depth=0) if label.text in ("C", "B", "E")
    }
    collector, base = pin["C"], pin["B"]

    # neighbours share the 0.5 um substrate ring of the kit's cell
    ring = next(polygon for polygon in npn.polygons if (polygon.layer, polygon.datatype) == ACTIV)
    ring_x, ring_y = sorted({x for x, _ in ring.points}), sorted({y for _, y in ring.points})
    pitch_x, pitch_y = round(ring_x[-1] - ring_x[1], 3), round(ring_y[-1] - ring_y[1], 3)

    # one unit each of q1, q2 and dummy, all in the same orientation
    unit = {}
    for net, side in (("ta", 1), ("rb", -1), ("vss", 0)):
        cell = gdstk.Cell(f"alec_core_npn_{net}")
        cell.add(gdstk.Reference(npn))
        if side:
            low, high = (base[0][1], track + 0.2) if side > 0 else (-track - 0.2, collector[1][1])
            box(cell, METAL1, strap_x - 0.15, low, strap_x + 0.15, high)
            for terminal in (collector, base):
                box(cell, METAL1, strap_x - 0.15, terminal[0][1], terminal[0][0] + 0.1, terminal[1][1])
            via(cell, VIA1, strap_x, track * side)
        else:
            box(cell, METAL1, -0.35, base[0][1], 0.35, collector[1][1])
        for x in (-0.45, 0.0, 0.45):
            for y in (-0.45, 0.0, 0.45):
                via(cell, VIA2, x, y)
                via(cell, VIA3, x, y)
        unit[net] = cell

    # q1 on every fifth diagonal place, which is symmetric about the centre of the 16 x 10 units
    def role(column, row):
        if column in (0, columns + 1) or row in (0, rows + 1):
            return "vss"
        return "ta" if (row - 1 + 2 * (column - 1)) % 5 == 2 else "rb"

    tap = shapes(along, ACTIV)[0][1][0] - shapes(along, ACTIV)[0][0][0]
    tap_x0 = bus["rb"][1] + 0.6
    centre_x = [tap_x0 + tap + tap_gap - ring_x[0] + k * pitch_x for k in range(columns + 2)]
    centre_y = [tap_y0 + tap + tap_gap - ring_y[0] + k * pitch_y for k in range(rows + 2)]
    tap_x1, tap_y1 = centre_x[-1] + ring_x[-1] + tap_gap, centre_y[-1] + ring_y[-1] + tap_gap
    top = tap_y1 + tap + tap_y0
    mirror = {net: (tap_x0 + tap_x1 + tap - x1, tap_x0 + tap_x1 + tap - x0) for net, (x0, x1) in bus.items()}

    cell = gdstk.Cell("alec_core_npn")
    for column, x in enumerate(centre_x):
        for row, y in enumerate(centre_y):
            cell.add(gdstk.Reference(unit[role(column, row)], (x, y)))

    # substrate ties around the square, each piece tied up to the vss mesh
    across_x, along_y = shapes(across, ACTIV)[0][1][0] / 2, shapes(along, ACTIV)[0][1][1] / 2
    for x in centre_x:
        for y in (tap_y0, tap_y1):
            cell.add(gdstk.Reference(across, (x - across_x, y)))
            for layer in (METAL1, METAL2):
                box(cell, layer, x - 0.7, y + tap / 2 - 0.2, x + 0.7, y + tap / 2 + 0.2)
            for dx in (-0.45, 0.0, 0.45):
                via(cell, VIA1, x + dx, y + tap / 2)
                via(cell, VIA2, x + dx, y + tap / 2)
    for y in centre_y:
        for x in (tap_x0, tap_x1):
            cell.add(gdstk.Reference(along, (x, y - along_y)))
            for layer in (METAL1, METAL2, METAL3):
                box(cell, layer, x + tap / 2 - 0.2, y - 0.7, x + tap / 2 + 0.2, y + 0.7)
            for dy in (-0.45, 0.0, 0.45):
                for layer in (VIA1, VIA2, VIA3):
                    via(cell, layer, x + tap / 2, y + dy)

    # vss mesh over the emitters, metal3 by column and metal4 by row
    for x in centre_x:
        box(cell, METAL3, x - 0.8, tap_y0, x + 0.8, tap_y1 + tap)
    for y in centre_y:
        box(cell, METAL4, bus["vss"][0], y - 1.0, tap_x1 + tap, y + 1.0)
        via(cell, VIA3, sum(bus["vss"]) / 2, y)
    box(cell, METAL3, bus["vss"][0], 0.0, bus["vss"][1], centre_y[-1] + 1.0)

    # ta above and rb below each row of units, fed from both sides
    for y in centre_y[1:-1]:
        for net, side in (("ta", 1), ("rb", -1)):
            box(cell, METAL2, bus[net][0], y + track * side - 0.2, mirror[net][1], y + track * side + 0.2)
            for x0, x1 in (bus[net], mirror[net]):
                via(cell, VIA2, (x0 + x1) / 2, y + track * side)

    # ta and rb buses on metal3, joined on metal4 below and above the square
    for net, (y0, y1) in ties.items():
        for x0, x1 in (bus[net], mirror[net]):
            box(cell, METAL3, x0, 1.0, x1, top - 1.0)
        for low, high in ((y0, y1), (top - y1, top - y0)):
            box(cell, METAL4, bus[net][0], low, mirror[net][1], high)
            for x0, x1 in (bus[net], mirror[net]):
                via(cell, VIA3, (x0 + x1) / 2, (low + high) / 2)

    # stubs to the left edge
    for net, y0, y1 in exports:
        box(cell, METAL2, 0.0, y0, bus[net][1], y1)
        via(cell, VIA2, sum(bus[net]) / 2, (y0 + y1) / 2)
    return cell, exports


MOS_STRIP = 0.3


def mos_size(device):
    """Width and height of a device's activ."""
    boxes = shapes(device, ACTIV)
    return max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)


def mos_fingers(cell, device, fingers, x, y, gap):
    """Single-finger devices placed left to right from (left net, gate net, right net); a finger
    shares the strip before it where the nets agree. Returns (left strip x, gate x0, gate x1, right strip x)."""
    import gdstk

    width, height = mos_size(device)
    gate = shapes(device, GATPOLY)[0]
    placed = []
    for left, _, right in fingers:
        if not placed:
            x0 = x
        elif fingers[len(placed) - 1][2] == left:
            x0 = placed[-1][3]
        else:
            x0 = placed[-1][3] + MOS_STRIP + gap
        cell.add(gdstk.Reference(device, (x0, y)))
        placed.append((x0, x0 + gate[0][0], x0 + gate[1][0], x0 + width - MOS_STRIP))

    # strips widened for their vias
    for x0, _, _, x1 in placed:
        box(cell, METAL1, x0, y, x0 + MOS_STRIP, y + height)
        box(cell, METAL1, x1, y, x1 + MOS_STRIP, y + height)
    return placed


def mos_stack(cell, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top` at one point, with pads on the metals between."""
    metals = [METAL1, METAL2, METAL3, METAL4, (67, 0)]
    vias = [VIA1, VIA2, VIA3, (66, 0)]
    for level in range(bottom, top):
        via(cell, vias[level - 1], x, y)
        if level > bottom:
            box(cell, metals[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mos_taps(cell, tap, x0, x1, y):
    """A line of tap tiles centred on x0..x1 under one metal1 strip; returns the line's ends."""
    import gdstk

    (_, _), (length, height) = shapes(tap, ACTIV)[0]
    count = int((x1 - x0) / length - 1e-6) + 1
    start = round((x0 + x1 - count * length) / 2, 2)
    for k in range(count):
        cell.add(gdstk.Reference(tap, (start + k * length, y)))
    metal = shapes(tap, METAL1)[0]
    box(cell, METAL1, start + metal[0][0], y + metal[0][1], start + (count - 1) * length + metal[1][0], y + metal[1][1])
    return start, start + count * length


def mos_rows(kit):
    """The PMOS row and its cascodes, the NMOS pair, the cascode bias and the dominant-pole cap."""
    import gdstk

    nwell, implant, metal5, topvia1, topmetal1 = (31, 0), (14, 0), (67, 0), (125, 0), (126, 0)
    unit, cascode, pair = kit["alec_core_mos_unit"], kit["alec_core_mos_cascode"], kit["alec_core_mos_pair"]
    ntap, ptap = kit["alec_core_mos_ntap"], kit["alec_core_mos_ptap"]
    gap = 0.5
    cell = gdstk.Cell("alec_core_mos")
    exports = []

    # channel: a metal4 column for each net in several pieces, stubs at the left edge
    column = {"ngd": 1.6, "pg": 2.6, "vdd": 3.6, "pc": 4.6}
    left = 6.0

    def stub(net, y):
        via(cell, VIA2, 0.6, y)
        box(cell, METAL2, 0.0, y - 0.25, 1.0, y + 0.25)
        exports.append((net, y - 0.25, y + 0.25))

    # vertical plan, bottom up
    nmos_y0 = 1.7
    nmos_y1 = nmos_y0 + mos_size(pair)[1]
    bus = {net: nmos_y0 + 2.5 + 3.0 * k for k, net in enumerate(["ta", "tb", "ngd", "pg", "vdd", "pc"])}
    cascode_y0 = nmos_y1 + 5.7
    cascode_y1 = cascode_y0 + mos_size(cascode)[1]
    track = {net: cascode_y0 - 1.3 - 0.8 * k for k, net in enumerate(["ngd", "pg", "iref", "icas"])}
    lower_y0 = cascode_y1 + 3.0
    lower_y1 = lower_y0 + mos_size(unit)[1]
    upper_y0 = lower_y1 + 2.6
    upper_y1 = upper_y0 + lower_y1 - lower_y0
    tap_y = {"bottom": lower_y0 - 2.0, "middle": lower_y1 + 0.8, "top": upper_y1 + 1.0}

    # pmos units in two stacked halves, so every point lies within 20 um of an nwell tie
    units = [("vdd", "vdd"), ("vdd", "sr1"), ("sa", "vdd"), ("vdd", "sr2"), ("ss", "vdd"),
             ("vdd", "sr3"), ("sb", "vdd"), ("vdd", "sr4"), ("vdd", "vdd")]
    drain = {"sa": "ngd", "sb": "pg", "ss": "icas", "sr1": "iref", "sr2": "iref", "sr3": "iref", "sr4": "iref"}
    dummy = [a == b == "vdd" for a, b in units]
    fingers = [(a, "vdd" if idle else "pg", b) for (a, b), idle in zip(units, dummy)]
    lower = mos_fingers(cell, unit, fingers, left, lower_y0, gap)
    upper = mos_fingers(cell, unit, fingers, left, upper_y0, gap)
    right = upper[-1][3] + MOS_STRIP
    middle = tap_y["middle"] + 0.5

    for (a, b), idle, low, high in zip(units, dummy, lower, upper):
        for net, x in ((a, low[0]), (b, low[3])):
            if net == "vdd":
                box(cell, METAL1, x, lower_y1, x + MOS_STRIP, middle)
                box(cell, METAL1, x, middle, x + MOS_STRIP, upper_y0)
        if idle:
            pad = mos_gate(cell, low[1], low[2], lower_y1, 1)
            box(cell, METAL1, low[0], pad[1], low[3] + MOS_STRIP, middle)
            pad = mos_gate(cell, high[1], high[2], upper_y0, -1)
            box(cell, METAL1, high[0], middle, high[3] + MOS_STRIP, pad[3])
        else:
            low_pad = mos_gate(cell, low[1], low[2], lower_y0, -1)
            high_pad = mos_gate(cell, high[1], high[2], upper_y1, 1)

    # gate lines of pg run out to their column
    low_y, high_y = (low_pad[1] + low_pad[3]) / 2, (high_pad[1] + high_pad[3]) / 2
    for y, pad in ((low_y, low_pad), (high_y, high_pad)):
        box(cell, METAL1, column["pg"] - 0.2, y - 0.2, pad[2], y + 0.2)
        mos_stack(cell, column["pg"], y, 1, 4)

    # nwell ties above, between and below the halves
    ends = {}
    for name, y in tap_y.items():
        ends[name] = mos_taps(cell, ntap, left, right, y)
    box(cell, METAL1, column["vdd"] - 0.2, tap_y["middle"] + 0.03, ends["middle"][0] + 0.3, tap_y["middle"] + 0.97)
    mos_stack(cell, column["vdd"], middle, 1, 4)

    # cascodes under their units; each unit's drain strip comes down on metal2 to its cascode's sources
    pitch = mos_size(cascode)[0] - MOS_STRIP
    drains = {net: [] for net in track}
    pc_pads = []
    for (a, b), idle, low, high in zip(units, dummy, lower, upper):
        inner = a if a != "vdd" else b
        spine = low[3] if (idle and low is lower[0]) or b != "vdd" else low[0]
        start = (low[1] + low[2]) / 2 - (4 * pitch + MOS_STRIP) / 2
        if idle:
            row = [("vdd", "vdd", "vdd")] * 4
        else:
            row = [(inner, "pc", drain[inner]), (drain[inner], "pc", inner)] * 2
        placed = mos_fingers(cell, cascode, row, start, cascode_y0, gap)
        sources = [placed[0][0], placed[1][3], placed[3][3]]
        if idle:
            for finger in placed:
                mos_gate(cell, finger[1], finger[2], cascode_y1, 1)
            x0, x1 = min(sources + [spine]), max(sources + [spine]) + MOS_STRIP
            box(cell, METAL1, x0, cascode_y1 - 0.3, x1, cascode_y1 + 0.64)
            box(cell, METAL2, spine, cascode_y1 + 0.29, spine + MOS_STRIP, tap_y["top"] + 0.65)
            for y in [cascode_y1 + 0.44] + [tap_y[name] + 0.5 for name in tap_y]:
                via(cell, VIA1, spine + MOS_STRIP / 2, y)
        else:
            for finger in placed:
                pc_pads.append(mos_gate(cell, finger[1], finger[2], cascode_y0, -1))
            x0, x1 = min(sources + [spine]), max(sources + [spine]) + MOS_STRIP
            box(cell, METAL2, x0, cascode_y1 - 0.45, x1, cascode_y1 - 0.05)
            for x in sources:
                via(cell, VIA1, x + MOS_STRIP / 2, cascode_y1 - 0.25)
            box(cell, METAL2, spine, cascode_y1 - 0.45, spine + MOS_STRIP, upper_y1 - 0.2)
            net = drain[inner]
            for x in (placed[0][3], placed[2][3]):
                box(cell, METAL2, x, track[net] - 0.2, x + MOS_STRIP, cascode_y1 - 0.8)
                for k in range(7):
                    via(cell, VIA1, x + MOS_STRIP / 2, cascode_y0 + 0.5 + k)
                via(cell, VIA2, x + MOS_STRIP / 2, track[net])
                drains[net].append(x + MOS_STRIP)
        for y0 in (lower_y0, upper_y0):
            y = y0 + 0.5
            while y < y0 + lower_y1 - lower_y0 - 0.4:
                via(cell, VIA1, spine + MOS_STRIP / 2, y)
                y += 1.0

    # pc gate line, and the cascode drain tracks
    pc_y = (pc_pads[0][1] + pc_pads[0][3]) / 2
    box(cell, METAL1, column["pc"] - 0.2, pc_y - 0.2, pc_pads[-1][2], pc_y + 0.2)
    mos_stack(cell, column["pc"], pc_y, 1, 4)
    for net, y in track.items():
        x0 = column[net] - 0.2 if net in column else 0.3
        box(cell, METAL3, x0, y - 0.2, max(drains[net]) + 0.2, y + 0.2)
        if net in column:
            via(cell, VIA3, column[net], y)
        else:
            stub(net, y)

    # pmos well, implant across the breaks, and thick oxide over the two lower ties as well
    well_x0, well_x1 = min(ends["top"][0], left) - 0.62, max(ends["top"][1], right) + 0.62
    box(cell, nwell, well_x0, cascode_y0 - 0.62, well_x1, tap_y["top"] + 1.3)
    for y0 in (lower_y0, upper_y0):
        box(cell, implant, left - 0.18, y0 - 0.4, right + 0.18, y0 + lower_y1 - lower_y0 + 0.4)
    box(cell, THICK_OXIDE, well_x0, cascode_y0 - 0.62, well_x1, upper_y1 + 0.62)

    # nmos pair, ABBA in units of two fingers, dummies at the ends
    spare = [("vss", "vss", "vss")] * 2
    unit_a = [("ta", "ngd", "ngd"), ("ngd", "ngd", "ta")]
    unit_b = [("tb", "ng", "pg"), ("pg", "ng", "tb")]
    row = spare + (unit_a + unit_b + unit_b + unit_a) * 4 + spare
    placed = mos_fingers(cell, pair, row, left, nmos_y0, gap)
    nmos_right = placed[-1][3] + MOS_STRIP
    strips = {}
    for (net_left, _, net_right), finger in zip(row, placed):
        strips[finger[0]], strips[finger[3]] = net_left, net_right
    ends["low"] = mos_taps(cell, ptap, left - 0.5, nmos_right + 13.5, 0.0)
    ends["high"] = mos_taps(cell, ptap, left - 0.5, nmos_right + 0.5, nmos_y1 + 1.0)
    box(cell, METAL1, 0.3, 0.05, ends["low"][1] - 0.2, 0.45)
    box(cell, METAL1, ends["high"][0] + 0.2, nmos_y1 + 1.05, ends["high"][1] - 0.2, nmos_y1 + 1.45)
    via(cell, VIA1, 0.6, 0.25)
    box(cell, METAL2, 0.0, 0.05, 1.0, 0.45)
    exports.append(("vss", 0.05, 0.45))

    for x, net in strips.items():
        if net == "vss":
            box(cell, METAL1, x, 0.05, x + MOS_STRIP, nmos_y1 + 1.45)
            continue
        box(cell, METAL2, x, nmos_y0 + 0.2, x + MOS_STRIP, nmos_y1 - 0.2)
        for k in range(20):
            via(cell, VIA1, x + MOS_STRIP / 2, nmos_y0 + 0.5 + k)
        via(cell, VIA2, x + MOS_STRIP / 2, bus[net])

    pads = {"ngd": [], "ng": []}
    for (_, net, _), finger in zip(row, placed):
        if net == "vss":
            pad = mos_gate(cell, finger[1], finger[2], nmos_y0, -1)
            box(cell, METAL1, finger[0], pad[1], finger[3] + MOS_STRIP, pad[3])
        else:
            pads[net].append(mos_gate(cell, finger[1], finger[2], *((nmos_y1, 1) if net == "ngd" else (nmos_y0, -1))))
    for net, found in pads.items():
        y = (found[0][1] + found[0][3]) / 2
        x = (found[0][0] + found[0][2]) / 2
        box(cell, METAL1, found[0][0], y - 0.2, found[-1][2], y + 0.2)
        via(cell, VIA1, x, y)
        if net == "ng":
            box(cell, METAL2, 0.0, y - 0.2, x + 0.2, y + 0.2)
            exports.append(("ng", y - 0.2, y + 0.2))
        else:
            box(cell, METAL2, column["ngd"] - 0.2, y - 0.2, x + 0.2, y + 0.2)
            mos_stack(cell, column["ngd"], y, 2, 4)
    box(cell, THICK_OXIDE, left - 0.27, nmos_y0 - 0.52, nmos_right + 0.27, nmos_y1 + 0.52)

    # cascode bias: xmnk and xmnc share their source, xmpk and xmpd sit in their own well
    bias_x = nmos_right + 2.5
    bias_y = bus["pg"] - 2.44
    sink = mos_fingers(cell, kit["alec_core_mos_bias_n"], [("nk", "nk", "vss"), ("vss", "nk", "pc")], bias_x,
                       nmos_y0 + 1.0, gap)
    mirror = mos_fingers(cell, kit["alec_core_mos_bias_p"], [("nk", "pg", "vdd")], bias_x, bias_y, gap)
    diode = mos_fingers(cell, kit["alec_core_mos_bias_d"], [("vdd", "pc", "pc")], bias_x + 6.0, bias_y, gap)
    n_top, d_top = nmos_y0 + 3.0, bias_y + 1.0

    nk = [mos_gate(cell, finger[1], finger[2], n_top, 1, 2) for finger in sink]
    nk_y = (nk[0][1] + nk[0][3]) / 2
    box(cell, METAL1, sink[0][0], nk_y - 0.2, nk[-1][2], nk_y + 0.2)
    box(cell, METAL1, sink[0][0], n_top, sink[0][0] + MOS_STRIP, nk_y)
    box(cell, METAL1, sink[0][3], 0.05, sink[0][3] + MOS_STRIP, n_top - 2.0)
    via(cell, VIA1, sink[0][0] + MOS_STRIP / 2, nk_y)
    box(cell, METAL2, mirror[0][0], nk_y - 0.2, mirror[0][0] + MOS_STRIP, bias_y + 1.7)
    for y in (bias_y + 0.5, bias_y + 1.5):
        via(cell, VIA1, mirror[0][0] + MOS_STRIP / 2, y)

    pg_pad = mos_gate(cell, mirror[0][1], mirror[0][2], bias_y + 2.0, 1, 2)
    mos_stack(cell, (pg_pad[0] + pg_pad[2]) / 2, bus["pg"], 1, 3)
    pc_pad = mos_gate(cell, diode[0][1], diode[0][2], d_top, 1, 2)
    box(cell, METAL1, pc_pad[0], pc_pad[1], diode[0][3] + MOS_STRIP, pc_pad[3])
    box(cell, METAL1, diode[0][3], d_top, diode[0][3] + MOS_STRIP, pc_pad[3])
    pc_x, pc_y0 = (pc_pad[0] + pc_pad[2]) / 2, (pc_pad[1] + pc_pad[3]) / 2
    for x, y0 in ((pc_x, pc_y0), (sink[1][3] + MOS_STRIP / 2, n_top - 1.5)):
        box(cell, METAL2, x - 0.15, y0 - 0.2, x + 0.15, bus["pc"] + 0.2)
        via(cell, VIA1, x, y0)
        via(cell, VIA2, x, bus["pc"])
    via(cell, VIA1, sink[1][3] + MOS_STRIP / 2, n_top - 0.5)

    mos_taps(cell, ntap, bias_x + 1.0, diode[0][3], bus["vdd"] - 0.5)
    for x in (mirror[0][3], diode[0][0]):
        box(cell, METAL1, x, bias_y + 1.0, x + MOS_STRIP, bus["vdd"])
    mos_stack(cell, bias_x + 4.0, bus["vdd"], 1, 3)
    bias_right = diode[0][3] + MOS_STRIP + 0.62
    box(cell, nwell, bias_x - 0.62, bias_y - 0.62, bias_right, bus["vdd"] + 0.8)
    box(cell, THICK_OXIDE, bias_x - 0.62, nmos_y0 + 0.48, bias_right, bias_y + 2.62)

    # nmos buses, out to the stubs and columns on the left
    reach = {"ta": nmos_right, "tb": nmos_right, "ngd": nmos_right, "pg": pg_pad[2], "vdd": bias_x + 4.2,
             "pc": pc_pad[2]}
    for net, y in bus.items():
        box(cell, METAL3, 0.3, y - 0.3, reach[net], y + 0.3)
        stub(net, y)
        if net in column:
            via(cell, VIA3, column[net], y)
    for net, y0, y1 in (("ngd", bus["ngd"], track["ngd"]), ("pg", bus["pg"], high_y), ("vdd", bus["vdd"], middle),
                        ("pc", bus["pc"], pc_y)):
        box(cell, METAL4, column[net] - 0.2, y0 - 0.2, column[net] + 0.2, y1 + 0.2)

    # dominant-pole cap over the pmos row: bottom plate on vdd through the middle tie, top plate to pg above
    cap_x, cap_y = right - 40.0, middle - 20.0
    cell.add(gdstk.Reference(kit["alec_core_mos_cap"], (cap_x, cap_y)))
    for low in lower:
        x = (low[1] + low[2]) / 2
        if cap_x + 1.0 < x < cap_x + 39.0:
            mos_stack(cell, x, middle, 1, 5)
    x = cap_x + 20.0
    box(cell, topmetal1, x - 0.82, cap_y + 38.0, x + 0.82, high_y + 0.82)
    box(cell, topvia1, x - 0.21, high_y - 0.21, x + 0.21, high_y + 0.21)
    box(cell, metal5, x - 0.5, high_y - 0.5, x + 0.5, high_y + 0.5)
    mos_stack(cell, x, high_y, 1, 5)

    return cell, sorted(exports, key=lambda export: export[1])


def resistor_netlist():
    """The part's strips and switches as the schematic has them: name -> (model, nets, parameters)."""
    import re

    _, devices = schematic_devices(ROOT / "spice" / "alec_core.sp", ("rppd", "rhigh", "sg13_hv_nmos"))
    return {name: device for name, device in devices.items() if re.match(r"x(r1|r2a|r2b|s1|sa|sb)_", name)}


def resistor_variant(model, values):
    """Cell name of a strip's or a switch's PCell variant."""
    if model == "sg13_hv_nmos":
        return "alec_core_res_switch_" + values["w"].rstrip("u")
    width = "" if model == "rppd" else values["w"].rstrip("u")
    return f"alec_core_res_{model}{width}_" + values["l"].rstrip("u").replace(".", "p")


def resistor_devices():
    """The part's PCell variants at the sizes of the schematic, and its substrate tie."""
    wanted = {"alec_core_res_tap": ("ptap1", {"w": "1u", "l": "5u"})}
    for model, _, values in resistor_netlist().values():
        pcell = "nmosHV" if model == "sg13_hv_nmos" else model
        wanted[resistor_variant(model, values)] = (pcell, {key: values[key] for key in ("w", "l", "ng") if key in values})
    return wanted


def resistor_stack(cell, x, y):
    """Via1 to via3 on one spot, for a pin that leaves on metal4."""
    for layer in (VIA1, VIA2, VIA3):
        via(cell, layer, x, y)
    for layer in (METAL2, METAL3):
        box(cell, layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def resistor_switch(kit, name):
    """A segment switch with its gates joined on top, and its pins as (role, x, y)."""
    import gdstk

    device = kit[name]
    cell = gdstk.Cell(f"{name}_wired")
    cell.add(gdstk.Reference(device))
    activ = shapes(device, ACTIV)
    width, height = max(b[1][0] for b in activ), max(b[1][1] for b in activ)
    gates = shapes(device, GATPOLY)
    strips = [b for b in shapes(device, METAL1) if b[1][1] - b[0][1] > height / 2]

    # source and drain strips widened for their vias
    pins = []
    for k, strip in enumerate(strips):
        x = (strip[0][0] + strip[1][0]) / 2
        box(cell, METAL1, x - 0.15, height - 0.55, x + 0.15, height - 0.05)
        pins.append(("sd"[k % 2], x, height - 0.3))

    # gate bar, its pin left of the first strip
    bar = height + 0.4
    box(cell, GATPOLY, gates[0][0][0], height + 0.1, gates[-1][1][0], height + 0.62)
    centres = [(gate[0][0] + gate[1][0]) / 2 for gate in gates]
    for x in centres:
        box(cell, CONT, x - 0.08, bar - 0.08, x + 0.08, bar + 0.08)
    box(cell, METAL1, -0.65, bar - 0.15, centres[-1] + 0.15, bar + 0.15)
    pins.append(("g", -0.5, bar))

    for _, x, y in pins:
        resistor_stack(cell, x, y)
    return cell, width, height + 0.62, pins


def resistor_strips(kit):
    """R1, R2a and R2b as interleaved strips with dummies, and the segment switches beside them."""
    import re

    import gdstk

    # strips of one length share their salicide block and implant, which leaves a head of a shorter
    # neighbour too close to the block, so strips of unequal length stand clear of each other
    gap, wide_gap, group_gap, pitch, wire = 0.3, 0.82, 1.5, 0.6, 0.3
    exported = ["ta", "tb", "rb", "vss", "h0", "p0", "h1", "p1"]
    devices = resistor_netlist()
    cell = gdstk.Cell("alec_core_res")

    def piece(name):
        return [strip for strip in devices if re.fullmatch(rf"{name}(_?\d+)?", strip)]

    def variant(strip):
        model, _, values = devices[strip]
        return resistor_variant(model, values)

    # each branch runs up one strip and down the next, and r2 starts at the top to bring its
    # segment nodes down to the channel above the switches
    ends = {}
    for branch, up in (("xr1_", True), ("xr2a_", False), ("xr2b_", False)):
        for k, strip in enumerate(strip for strip in devices if strip.startswith(branch)):
            first, last = devices[strip][1][:2]
            ends[strip] = (first, last) if (k % 2 == 0) == up else (last, first)

    # strip groups, a dummy at each end
    def interleave(*names):
        pairs = [zip(piece(f"xr2a_{name}"), piece(f"xr2b_{name}")) for name in names]
        return [strip for strips in pairs for pair in strips for strip in pair]

    groups = [
        piece("xr1_p0") + piece("xr1_p1") + piece("xr1_f"),
        piece("xr1_h0") + piece("xr1_h1"),
        interleave("f", "p0", "p1"),
        interleave("h0", "h1"),
    ]
    x, pins, centre, strips_top, previous = 1.5, [], {}, 0.0, None
    for group in groups:
        for strip, like in [(None, group[0])] + [(strip, strip) for strip in group] + [(None, group[-1])]:
            name = variant(like)
            if previous not in (None, name):
                x += wide_gap - gap
            previous = name
            width = float(devices[like][2]["w"].rstrip("u"))
            pads = shapes(kit[name], METAL1)
            cell.add(gdstk.Reference(kit[name], (x, 0)))
            bottom, upper = ends[strip] if strip else ("vss", "vss")
            pins.append((bottom, x + width / 2, (pads[0][0][1] + pads[0][1][1]) / 2, "mid", None))
            pins.append((upper, x + width / 2, (pads[-1][0][1] + pads[-1][1][1]) / 2, "top", None))
            if strip:
                centre[strip] = x + width / 2
            strips_top = max(strips_top, kit[name].bounding_box()[1][1])
            x += width + gap
        x += group_gap - gap
        previous = None

    # switches under the piece each one closes across, a substrate tie at the left of each slot
    slots = {}
    for name, (model, nets, values) in devices.items():
        if model == "sg13_hv_nmos":
            branch = {"s1": "xr1_", "sa": "xr2a_", "sb": "xr2b_"}[name[1:3]]
            closed = piece(branch + ("p" if name[4] == "h" else "h") + name[5:])
            slots.setdefault((branch == "xr1_", name[4:]), []).append((name, closed))
    wired = {}
    for name in {resistor_variant(model, values) for model, _, values in devices.values() if model == "sg13_hv_nmos"}:
        wired[name] = resistor_switch(kit, name)
    tap = kit["alec_core_res_tap"]
    (_, _), (tap_width, tap_height) = shapes(tap, ACTIV)[0]

    def middle(members):
        below = [centre[strip] for _, closed in members for strip in closed]
        return sum(below) / len(below)

    placed, oxide, right = [], [], 1.5
    for members in sorted(slots.values(), key=middle):
        want = middle(members)
        variants = [wired[resistor_variant("sg13_hv_nmos", devices[name][2])] for name, _ in members]
        span = tap_width + 1.4 + sum(v[1] for v in variants) + 1.2 * (len(variants) - 1)
        left = max(want - span / 2, right + 0.6)
        device_x = left + tap_width + 1.4
        for (name, _), (switch, width, height, switch_pins) in zip(members, variants):
            placed.append((switch, device_x, -height))
            nets = dict(zip("dgs", devices[name][1]))
            pins += [(nets[role], device_x + px, py - height, "mid", "switch") for role, px, py in switch_pins]
            device_x += width + 1.2
        tap_y = -variants[0][2]
        placed.append((tap, left, tap_y))
        pins.append(("vss", left + tap_width / 2, tap_y + tap_height - 0.35, "mid", "tap"))
        right = device_x - 1.2 + 0.3
        oxide.append((left + tap_width + 0.4, tap_y - 0.6, right))

    # channel spans, one metal4 crossing for each net in both channels
    spans = {"top": {}, "mid": {}}
    for net, px, _, channel, _ in pins:
        lo, hi = spans[channel].get(net, (px, px))
        spans[channel][net] = (min(lo, px), max(hi, px))
    crossings, taken = {}, [px for _, px, _, _, kind in pins if kind]
    for net in sorted(set(spans["top"]) & set(spans["mid"])):
        lo = min(spans[channel][net][0] for channel in spans)
        hi = max(spans[channel][net][1] for channel in spans)
        free = [k / 20 for k in range(20, round(hi * 20) + 300) if all(abs(k / 20 - other) > 0.7 for other in taken)]
        if not free:
            sys.exit(f"error: no room for the crossing of {net}")
        px = crossings[net] = min(free, key=lambda free_x: abs(free_x - (lo + hi) / 2))
        taken.append(px)
        for channel in spans:
            lo, hi = spans[channel][net]
            spans[channel][net] = (min(lo, px), max(hi, px))
    for net in exported:
        channel = "mid" if net in spans["mid"] else "top"
        spans[channel][net] = (0.55, spans[channel][net][1])

    # tracks by left edge, the top channel upwards and the middle one downwards
    track_y = {}
    for channel, base, step in (("top", strips_top + 0.6, pitch), ("mid", -1.21, -pitch)):
        track_ends = []
        for net, (lo, hi) in sorted(spans[channel].items(), key=lambda item: item[1]):
            k = next((k for k, end in enumerate(track_ends) if end + 0.9 < lo), len(track_ends))
            track_ends[k:k + 1] = [max(hi, lo + 0.1)]
            y = base + k * step
            track_y[channel, net] = y
            box(cell, METAL3, lo - 0.25, y - wire / 2, max(hi, lo + 0.1) + 0.25, y + wire / 2)
    row_top = min(y for (channel, _), y in track_y.items() if channel == "mid") - 0.9

    # switch row, the substrate ties kept out of the thick oxide because Magic takes a tie
    # inside it for a plain diffusion and leaves the switch bodies on a floating substrate
    for switch, px, py in placed:
        cell.add(gdstk.Reference(switch, (px, row_top + py)))
    for x0, y0, x1 in oxide:
        box(cell, THICK_OXIDE, x0, row_top + y0, x1, row_top)

    # risers: metal2 from the strips, metal4 from the switches
    for net, px, py, channel, kind in pins:
        y = track_y[channel, net]
        if kind:
            py += row_top
            if kind == "tap":
                resistor_stack(cell, px, py)
            box(cell, METAL4, px - 0.15, py - 0.25, px + 0.15, y + 0.15)
            via(cell, VIA3, px, y)
        else:
            box(cell, METAL2, px - 0.15, min(py, y) - 0.15, px + 0.15, max(py, y) + 0.15)
            via(cell, VIA1, px, py)
            via(cell, VIA2, px, y)
    for net, px in crossings.items():
        box(cell, METAL4, px - 0.15, track_y["mid", net] - 0.15, px + 0.15, track_y["top", net] + 0.15)
        via(cell, VIA3, px, track_y["mid", net])
        via(cell, VIA3, px, track_y["top", net])

    # export stubs on the tracks' own heights
    exports = []
    for net in exported:
        y = track_y.get(("mid", net), track_y.get(("top", net)))
        box(cell, METAL2, 0.0, y - wire / 2, 0.8, y + wire / 2)
        via(cell, VIA2, 0.55, y)
        exports.append((net, y - wire / 2, y + wire / 2))
    return cell, exports


PARTS = {"npn": npn_square, "mos": mos_rows, "res": resistor_strips}


def kit_cells():
    import gdstk

    DEVICES.parent.mkdir(parents=True, exist_ok=True)
    wanted = {**NPN_DEVICES, **MOS_DEVICES, **resistor_devices()}
    kit = {}
    if wanted:
        klayout(__file__, "devices", wanted=repr(wanted), out=DEVICES)
        kit.update({cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells})
    kit.update({cell.name: cell for cell in gdstk.read_gds(str(KIT_CELLS)).cells if cell.name == "npn13G2"})
    return kit


def draw_part(name):
    """One part with each export stub drawn 2 um further left and labelled on metal2."""
    import gdstk

    if name not in PARTS:
        sys.exit(f"error: no part {name}; the parts are {', '.join(PARTS)}")
    cell, exports = PARTS[name](kit_cells())
    top_cell = gdstk.Cell(f"alec_core_{name}_alone")
    top_cell.add(gdstk.Reference(cell))
    for net, y0, y1 in exports:
        box(top_cell, METAL2, -2.0, y0, 0.0, y1)
        box(top_cell, METAL2_PIN, -2.0, y0, -1.0, y1)
        top_cell.add(gdstk.Label(net, (-1.5, (y0 + y1) / 2), layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))
    write(top_cell, GDS.parent / f"alec_core_{name}.gds")


def draw():
    import gdstk

    kit = kit_cells()
    top_cell = gdstk.Cell("alec_core")
    trunk_x = {net: -(len(TRUNKS) - k) * TRUNK_PITCH for k, net in enumerate(TRUNKS)}

    # parts stacked upwards, their stubs led left to the trunks
    y = 0.0
    for name in ("npn", "res", "mos"):
        cell, exports = PARTS[name](kit)
        if not exports:
            sys.exit(f"error: part {name} exports no net")
        (x0, y0), (x1, y1) = cell.bounding_box()
        if x0 < -1e-6:
            sys.exit(f"error: part {name} reaches left of its edge")
        top_cell.add(gdstk.Reference(cell, (0, y - y0)))
        for net, s0, s1 in exports:
            if net not in trunk_x:
                sys.exit(f"error: part {name} exports {net}, which has no trunk")
            x = trunk_x[net]
            box(top_cell, METAL2, x - TRUNK_WIDTH / 2, y - y0 + s0, 0.0, y - y0 + s1)
            via(top_cell, VIA2, x, y - y0 + (s0 + s1) / 2)
        y += y1 - y0 + PART_GAP
    top = y - PART_GAP

    # trunks and port labels
    for net, x in trunk_x.items():
        box(top_cell, METAL3, x - TRUNK_WIDTH / 2, 0.0, x + TRUNK_WIDTH / 2, top)
        if net in PORTS:
            box(top_cell, METAL3_PIN, x - TRUNK_WIDTH / 2, top - 1.0, x + TRUNK_WIDTH / 2, top)
            top_cell.add(gdstk.Label(net, (x, top - 0.5), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    finish(__file__, top_cell, GDS, PICTURE)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--part":
        draw_part(sys.argv[2])
    else:
        draw()


run(globals(), main, 1000, 1000)
