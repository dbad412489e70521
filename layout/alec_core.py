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
NPN_DEVICES = {}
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

    cell = gdstk.Cell("alec_core_npn")
    return cell, []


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
