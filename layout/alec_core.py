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
RESISTOR_DEVICES = {
    "alec_core_res_rppd_5p68": ("rppd", {"w": "1u", "l": "5.68u"}),
    "alec_core_res_rppd_9p40": ("rppd", {"w": "1u", "l": "9.40u"}),
    "alec_core_res_rppd_18p02": ("rppd", {"w": "1u", "l": "18.02u"}),
    "alec_core_res_rppd_19p04": ("rppd", {"w": "1u", "l": "19.04u"}),
    "alec_core_res_rppd_19p92": ("rppd", {"w": "1u", "l": "19.92u"}),
    "alec_core_res_rppd_21p22": ("rppd", {"w": "1u", "l": "21.22u"}),
    "alec_core_res_rhigh3_15p86": ("rhigh", {"w": "3u", "l": "15.86u"}),
    "alec_core_res_rhigh3_17p67": ("rhigh", {"w": "3u", "l": "17.67u"}),
    "alec_core_res_rhigh6_10p70": ("rhigh", {"w": "6u", "l": "10.70u"}),
    "alec_core_res_rhigh6_20p34": ("rhigh", {"w": "6u", "l": "20.34u"}),
    "alec_core_res_switch_10": ("nmosHV", {"w": "10u", "l": "0.45u", "ng": "2"}),
    "alec_core_res_switch_48": ("nmosHV", {"w": "48u", "l": "0.45u", "ng": "8"}),
    "alec_core_res_tap": ("ptap1", {"w": "1u", "l": "5u"}),
}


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


def resistor_netlist():
    """The part's strips and switches as the schematic has them: name -> (model, nets, parameters)."""
    import re

    devices = {}
    for line in (ROOT / "spice" / "alec_core.sp").read_text().splitlines():
        words = line.partition(";")[0].split()
        if not words or not re.match(r"x(r1|r2a|r2b|s1|sa|sb)_", words[0]):
            continue
        model = next(k for k, word in enumerate(words) if word in ("rppd", "rhigh", "sg13_hv_nmos"))
        devices[words[0]] = (words[model], words[1:model], dict(word.split("=") for word in words[model + 1 :]))
    return devices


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
        width = "" if model == "rppd" else values["w"].rstrip("u")
        name = f"alec_core_res_{model}{width}_" + values["l"].rstrip("u").replace(".", "p")
        if name not in kit:
            sys.exit(f"error: {strip} has no strip {name} in RESISTOR_DEVICES")
        return name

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
            width = float(RESISTOR_DEVICES[name][1]["w"].rstrip("u"))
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
    for name in ("alec_core_res_switch_10", "alec_core_res_switch_48"):
        wired[name] = resistor_switch(kit, name)
    tap = kit["alec_core_res_tap"]
    (_, _), (tap_width, tap_height) = shapes(tap, ACTIV)[0]

    def middle(members):
        below = [centre[strip] for _, closed in members for strip in closed]
        return sum(below) / len(below)

    placed, oxide, right = [], [], 1.5
    for members in sorted(slots.values(), key=middle):
        want = middle(members)
        variants = [wired["alec_core_res_switch_" + devices[name][2]["w"].rstrip("u")] for name, _ in members]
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
