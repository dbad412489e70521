"""Shapes and KLayout steps shared by the drawing scripts under layout/."""

import os
import subprocess
import tempfile
from pathlib import Path

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
VIA = 0.19
GATPOLY, CONT, METAL1 = (5, 0), (6, 0), (8, 0)


def klayout(script, step, **values):
    """Runs a drawing script under KLayout for one step, with its values as globals."""
    command = ["klayout", "-zz", "-rd", f"step={step}"]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    # the kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder at every start, so KLayout runs side by side (planted faults) get a folder each
    with tempfile.TemporaryDirectory(prefix="klayout-") as folder:
        env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), TMPDIR=folder)
        subprocess.run(command + ["-r", str(Path(script).resolve())], check=True, env=env)


def picture(gds, png, width, height):
    """Runs inside KLayout: a PNG of the whole layout with the kit's layer colours."""
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(KIT_KLAYOUT / "tech" / "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def run(values, main, width, height):
    """The step that `klayout -rd step=...` asked for, or main() when run by Python.

    KLayout puts its -rd values among the script's globals and runs it as __main__ too, so the
    step is looked for first.
    """
    step = values.get("step")
    if step == "devices":
        import ast

        pcells(ast.literal_eval(values["wanted"]), values["out"])
    elif step == "picture":
        picture(values["gds"], values["png"], width, height)
    elif values.get("__name__") == "__main__":
        main()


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


def write(top_cell, path):
    """The cell and everything under it as a GDS file."""
    import gdstk

    library = gdstk.Library()
    library.add(top_cell, *top_cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def finish(script, top_cell, gds, png, detail=""):
    """Writes the block's GDS file, prints its size and renews its picture through the script's picture step."""
    write(top_cell, gds)
    (x0, y0), (x1, y1) = top_cell.bounding_box()
    print(f"{top_cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um{detail}")
    png.parent.mkdir(parents=True, exist_ok=True)
    klayout(script, "picture", gds=gds, png=png)


def schematic_devices(path, models):
    """Ports and devices of a one-subcircuit schematic, each device as name -> (model, nets,
    {parameter: text}); a device of none of the models has None as its model and no nets."""
    ports, devices = [], {}
    for line in Path(path).read_text().splitlines():
        words = line.partition(";")[0].split()
        if not words or words[0].startswith("*") or words[0] in (".ends", ".end"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
            continue
        model = next((k for k, word in enumerate(words) if word in models), None)
        if model is None:
            devices[words[0]] = (None, [], {})
        else:
            devices[words[0]] = (words[model], words[1:model], dict(word.split("=") for word in words[model + 1:]))
    return ports, devices


def box(cell, layer, x0, y0, x1, y1):
    import gdstk

    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def mos_gate(cell, x0, x1, edge, side, count=None):
    """Contacts on a gate's poly beyond one edge of the activ (side +1 above, -1 below); returns the metal1 pad."""
    count = count or int((x1 - x0 - 0.3) / 0.34 + 1e-6) + 1
    span = count * 0.16 + (count - 1) * 0.18
    first = (x0 + x1 - span) / 2
    y = edge + side * 0.44
    box(cell, GATPOLY, x0, min(edge, edge + side * 0.59), x1, max(edge, edge + side * 0.59))
    for k in range(count):
        box(cell, CONT, first + k * 0.34, y - 0.08, first + k * 0.34 + 0.16, y + 0.08)
    pad = (first - 0.05, y - 0.2, first + span + 0.05, y + 0.2)
    box(cell, METAL1, *pad)
    return pad


def shapes(cell, layer):
    """Bounding boxes of one layer of a cell, left to right."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return sorted(boxes, key=lambda b: (b[0][0], b[0][1]))
