"""Layout of the alec_core reference core, written to build/gds/alec_core.gds.

Run with the project's Python from the project root. The kit's PCells and the
picture need KLayout, so the script calls itself under `klayout -zz` for those
two steps and draws everything else with gdstk. `--part NAME` writes one part
alone, with its exported nets labelled, to build/gds/alec_core_NAME.gds.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "alec_core.gds"
DEVICES = ROOT / "build" / "gds" / "alec_core_devices.gds"
PICTURE = ROOT / "doc" / "alec_core_layout.png"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_KLAYOUT = KIT / "libs.tech" / "klayout"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, THICK_OXIDE = (29, 0), (30, 0), (49, 0), (50, 0), (44, 0)
METAL2_PIN, METAL2_TEXT, METAL3_PIN, METAL3_TEXT = (10, 2), (10, 25), (30, 2), (30, 25)

VIA = 0.19
TRUNK_PITCH, TRUNK_WIDTH, PART_GAP = 1.2, 0.6, 4.0

# the left channel, one metal3 trunk a net, outermost first
TRUNKS = ["vdd", "vss", "iref", "icas", "pc", "pg", "ngd", "ng", "ta", "tb", "rb", "h0", "p0", "h1", "p1"]
PORTS = ["vdd", "vss", "iref", "icas", "pg", "pc", "ngd", "ng", "ta", "h0", "p0", "h1", "p1"]

# kit pcell variants of each part: cell name -> (pcell, parameters)
NPN_DEVICES = {  # substrate ties of the npn square, each a unit pitch (5.8 x 6.21 um) less 0.6 um long
    "alec_core_npn_tap_across": ("ptap1", {"w": "5.2u", "l": "0.5u"}),
    "alec_core_npn_tap_along": ("ptap1", {"w": "0.5u", "l": "5.61u"}),
}
MOS_DEVICES = {}
RESISTOR_DEVICES = {}


def pcells(wanted, out):
    """Runs inside KLayout: every device variant from the kit's PCells, one at a time."""
    import pya

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for name, (pcell, parameters) in wanted.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
    for cell in list(layout.each_cell()):
        if cell.name not in wanted:
            layout.delete_cell(cell.cell_index())
    layout.write(out)


def picture(gds, png):
    """Runs inside KLayout: a PNG of the whole core with the kit's layer colours."""
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(KIT_KLAYOUT / "tech" / "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 1000)


def klayout(step, **values):
    command = ["klayout", "-zz", "-rd", f"step={step}"]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    subprocess.run(command + ["-r", str(Path(__file__).resolve())], check=True, env=env)


def box(cell, layer, x0, y0, x1, y1):
    import gdstk

    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def shapes(cell, layer):
    """Bounding boxes of one layer of a cell, left to right."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return sorted(boxes, key=lambda b: (b[0][0], b[0][1]))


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


def mos_rows(kit):
    """The PMOS row and its cascodes, the NMOS pair, the cascode bias and the dominant-pole cap."""
    import gdstk

    cell = gdstk.Cell("alec_core_mos")
    return cell, []


def resistor_strips(kit):
    """R1, R2a and R2b as interleaved strips with dummies, and the segment switches beside them."""
    import gdstk

    cell = gdstk.Cell("alec_core_res")
    return cell, []


PARTS = {"npn": npn_square, "mos": mos_rows, "res": resistor_strips}


def kit_cells():
    import gdstk

    DEVICES.parent.mkdir(parents=True, exist_ok=True)
    wanted = {**NPN_DEVICES, **MOS_DEVICES, **RESISTOR_DEVICES}
    kit = {}
    if wanted:
        klayout("devices", wanted=repr(wanted), out=DEVICES)
        kit.update({cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells})
    kit.update({cell.name: cell for cell in gdstk.read_gds(str(KIT_CELLS)).cells if cell.name == "npn13G2"})
    return kit


def write(top_cell, path):
    import gdstk

    library = gdstk.Library()
    library.add(top_cell, *top_cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def draw_part(name):
    """One part with each export stub drawn 2 um further left and labelled on metal2."""
    import gdstk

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
            continue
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

    write(top_cell, GDS)
    (x0, y0), (x1, y1) = top_cell.bounding_box()
    print(f"alec_core: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    klayout("picture", gds=GDS, png=PICTURE)


# klayout -rd puts its values among the globals, and runs the script as __main__ too
if globals().get("step") == "devices":
    import ast

    pcells(ast.literal_eval(wanted), out)  # noqa: F821
elif globals().get("step") == "picture":
    picture(gds, png)  # noqa: F821
elif __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--part":
        draw_part(sys.argv[2])
    else:
        draw()
