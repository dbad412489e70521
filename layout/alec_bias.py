"""Layout of the alec_bias block, written to build/gds/alec_bias.gds.

Run with the project's Python from the project root. The devices, their nets and their sizes come
from spice/alec_bias.sp. The kit's PCells and the picture need KLayout, so the script calls itself
under `klayout -zz` for those two steps and draws everything else with gdstk.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import box, finish, klayout, mos_gate, run, schematic_devices, shapes, via  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "alec_bias.sp"
GDS = ROOT / "build" / "gds" / "alec_bias.gds"
DEVICES = ROOT / "build" / "gds" / "alec_bias_devices.gds"
PICTURE = ROOT / "doc" / "alec_bias_layout.png"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, THICK_OXIDE = (125, 0), (126, 0), (44, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

PCELLS = {"cap_cmim": "cmim", "rhigh": "rhigh", "sg13_hv_nmos": "nmosHV"}
FILTERED = "vgn"

MIM_GAP, PLATE_RIM = 0.6, 0.6
RING_GAP, RING_WIDTH = 1.0, 2.0
STRIP_GAP, GROUP_GAP, MOS_GAP = 0.3, 3.0, 1.6
TRACK_PITCH, TRACK_WIDTH = 1.1, 0.5
STRIPE_WIDTH, STRIPE_GAP = 24.0, 1.0
TAP_HEIGHT = 0.5


def schematic():
    """Ports and devices of the schematic, each device as name -> (model, nets, sizes in um)."""
    ports, found = schematic_devices(SCHEMATIC, PCELLS)
    devices = {}
    for name, (model, nets, values) in found.items():
        if not name.startswith("x") or model is None:
            sys.exit(f"error: {name} is no device the drawing can place")
        sizes = {key: float(value.rstrip("u")) for key, value in values.items()}
        if sizes.get("m", 1) != 1 or sizes.get("ng", 1) != 1 or sizes.get("b", 0) != 0:
            sys.exit(f"error: {name} has several fingers, bends or copies, which the drawing does not place")
        devices[name] = (model, nets, sizes)
    return ports, devices


def variant(model, sizes):
    """Cell name of a device's PCell variant."""
    def text(value):
        return f"{value:g}".replace(".", "p")
    return f"alec_bias_{PCELLS[model]}_{text(sizes['w'])}x{text(sizes['l'])}"


def chains(devices):
    """Resistor strips in series, by the name they share: name -> [(strip, entry net, exit net)]."""
    groups = {}
    for name, (model, nets, sizes) in devices.items():
        if model != "rhigh":
            continue
        found = re.fullmatch(r"(x\w+?)_?(\d+)", name)
        base, index = (found.group(1), int(found.group(2))) if found else (name, 0)
        if nets[2] != "vss":
            sys.exit(f"error: {name} has its substrate on {nets[2]}, and the drawing ties every strip's to vss")
        groups.setdefault(base, []).append((index, name))

    result = {}
    for base, members in groups.items():
        strips = [name for _, name in sorted(members)]
        if len({(devices[name][2]["w"], devices[name][2]["l"]) for name in strips}) > 1:
            sys.exit(f"error: the strips of {base} differ in size, and the drawing places equal strips side by side")
        chain, entry = [], None
        for k, name in enumerate(strips):
            a, b = devices[name][1][:2]
            if entry is None:
                following = devices[strips[1]][1][:2] if len(strips) > 1 else ()
                entry = b if a in following else a
            if entry not in (a, b):
                sys.exit(f"error: {name} does not continue the series of {base}")
            exit_net = b if entry == a else a
            chain.append((name, entry, exit_net))
            entry = exit_net
        result[base] = chain
    return result


def mos_size(device):
    boxes = shapes(device, ACTIV)
    return max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)


def mos(cell, device, x, y, gate_below=False):
    """One transistor with its gate led out on metal1 to the left (or, contacted below, to the right).
    Returns the centres of its left and right strips and the gate's pin."""
    import gdstk

    cell.add(gdstk.Reference(device, (x, y)))
    width, height = mos_size(device)
    left, right = [x + (b[0][0] + b[1][0]) / 2 for b in shapes(device, METAL1)[:2]]
    gate = shapes(device, GATPOLY)[0]
    if gate_below:
        pad_x0, pad_y0, _, pad_y1 = mos_gate(cell, x + gate[0][0], x + gate[1][0], y, -1)
        gate_y = (pad_y0 + pad_y1) / 2
        box(cell, METAL1, pad_x0, gate_y - 0.15, x + width + 0.65, gate_y + 0.15)
        pin = (x + width + 0.5, gate_y)
    else:
        _, pad_y0, pad_x1, pad_y1 = mos_gate(cell, x + gate[0][0], x + gate[1][0], y + height, 1)
        gate_y = (pad_y0 + pad_y1) / 2
        box(cell, METAL1, x - 0.65, gate_y - 0.15, pad_x1, gate_y + 0.15)
        pin = (x - 0.5, gate_y)
    return left, right, pin


def strip_pin(cell, x, y0, y1):
    """A strip of a transistor widened for its via1, which sits in the middle."""
    box(cell, METAL1, x - 0.15, y0, x + 0.15, y1)
    via(cell, VIA1, x, (y0 + y1) / 2)


def draw():
    import gdstk

    ports, devices = schematic()
    series = chains(devices)
    caps = {name: device for name, device in devices.items() if device[0] == "cap_cmim"}
    transistors = {name: device for name, device in devices.items() if device[0] == "sg13_hv_nmos"}

    # filter caps, and the other caps by the net on their lower plate
    for name, (_, nets, _) in caps.items():
        if nets[0] != "vss":
            sys.exit(f"error: {name} has {nets[0]} on its top plate; the drawing puts vss on every top plate")
    filter_caps = [name for name, (_, nets, _) in caps.items() if nets[1] == FILTERED]
    row_caps = {}
    for name, (_, nets, _) in caps.items():
        if nets[1] != FILTERED:
            row_caps.setdefault(nets[1], []).append(name)
    if not filter_caps or len({variant(*caps[name][::2]) for name in filter_caps}) > 1:
        sys.exit(f"error: the drawing needs one or more equal caps on {FILTERED}")

    # the filter series ends on vgn, and its bypass switch sits beside that end
    filters = [base for base, chain in series.items() if FILTERED in (chain[0][1], chain[-1][2])]
    if len(filters) != 1:
        sys.exit(f"error: the drawing needs exactly one strip series ending on {FILTERED}")
    filter_chain = series[filters[0]]
    if filter_chain[0][1] == FILTERED:
        sys.exit(f"error: {filters[0]} must run towards {FILTERED}, as the schematic lists its strips")
    bypasses = [name for name, (_, nets, _) in transistors.items() if FILTERED in (nets[0], nets[2])]
    if len(bypasses) != 1:
        sys.exit(f"error: the drawing needs exactly one switch on {FILTERED}")
    bypass = bypasses[0]
    for name, (_, nets, _) in transistors.items():
        if nets[3] != "vss" or (name != bypass and FILTERED in nets):
            sys.exit(f"error: {name} cannot be placed ({' '.join(nets)})")
    junctions = {entry for chain in series.values() for _, entry, _ in chain[1:]}
    for name, (_, nets, _) in devices.items():
        if devices[name][0] != "rhigh" and junctions & set(nets):
            sys.exit(f"error: {name} connects to a junction inside a strip series")

    # kit cells
    wanted = {}
    for name, (model, _, sizes) in devices.items():
        parameters = {"w": f"{sizes['w']}u", "l": f"{sizes['l']}u"}
        if model == "sg13_hv_nmos":
            parameters["ng"] = "1"
        wanted[variant(model, sizes)] = (PCELLS[model], parameters)
    row_mos = [name for name in transistors if name != bypass]
    # an nmosHV of one finger is its gate length and 0.68 um of source and drain wide
    tap_length = round(sum(transistors[name][2]["l"] + 0.68 + MOS_GAP for name in row_mos) - MOS_GAP + 2.6, 2)
    for key, length in (("row", tap_length), ("switch", 1.2)):
        wanted[f"alec_bias_tap_{key}"] = ("ptap1", {"w": f"{length}u", "l": f"{TAP_HEIGHT}u"})
    DEVICES.parent.mkdir(parents=True, exist_ok=True)
    klayout(__file__, "devices", wanted=repr(wanted), out=DEVICES)
    kit = {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}

    def kit_cell(name):
        return kit[variant(*devices[name][::2])]

    # channel tracks along the bottom: vss lowest, then the ports, then inner nets
    nets = {"vss"} | set(row_caps)
    for chain in series.values():
        nets |= {chain[0][1], chain[-1][2]}
    for _, terminals, _ in transistors.values():
        nets |= set(terminals[:3])
    nets.discard(FILTERED)
    order = ["vss"] + [net for net in ports if net in nets and net != "vss"] + sorted(nets - set(ports))
    track_y = {net: 0.6 + k * TRACK_PITCH for k, net in enumerate(order)}
    row_y0 = track_y[order[-1]] + 0.6 + 1.0

    # row height: the strips and the transistors, with the other caps above them
    filter_length = devices[filter_chain[0][0]][2]["l"]
    heights = [filter_length + 6.0]
    heights += [devices[chain[0][0]][2]["l"] + 5.0 for base, chain in series.items() if base not in filters]
    heights += [mos_size(kit_cell(name))[1] + 5.0 for name in row_mos]
    row_y1 = row_y0 + max(heights)
    pad_y = row_y1 - 1.0
    vgn_y = pad_y + 0.8

    # the filter caps' sheet at the left, the row and the other caps in a column beside it
    count = len(filter_caps)
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    unit_w, unit_l = caps[filter_caps[0]][2]["w"], caps[filter_caps[0]][2]["l"]
    sheet_x0 = sheet_y0 = RING_GAP + RING_WIDTH
    sheet_x1 = sheet_x0 + columns * (unit_w + MIM_GAP) - MIM_GAP + 2 * PLATE_RIM
    sheet_y1 = sheet_y0 + rows * (unit_l + MIM_GAP) - MIM_GAP + 2 * PLATE_RIM
    if not sheet_y0 + 3.0 < vgn_y < sheet_y1 - 3.0:
        sys.exit(f"error: the {FILTERED} sheet does not reach the height of its switch")
    column_x0 = sheet_x1 + RING_GAP + RING_WIDTH + 1.0

    top = gdstk.Cell("alec_bias")
    pins = []  # (net, x, y, via1 there): a metal2 riser from (x, y) down to the net's track
    tm1, vss_m4, holes = [], [], []

    # other caps above the row, a column for each net, lower plates joined on metal5 and led down to their track
    x = column_x0
    caps_y0 = row_y1 + 3.8
    for net, names in row_caps.items():
        plates, y = [], caps_y0
        for name in names:
            w, l = caps[name][2]["w"], caps[name][2]["l"]
            top.add(gdstk.Reference(kit_cell(name), (x + PLATE_RIM, y + PLATE_RIM)))
            plates.append(gdstk.rectangle((x, y), (x + w + 2 * PLATE_RIM, y + l + 2 * PLATE_RIM)))
            tm1.append(gdstk.rectangle((x + PLATE_RIM - 1.0, y + PLATE_RIM - 1.0),
                                       (x + PLATE_RIM + w + 1.0, y + PLATE_RIM + l + 1.0)))
            y += l + MIM_GAP
        x += max(caps[name][2]["w"] for name in names) + 2 * PLATE_RIM
        for plate in gdstk.boolean(plates, [], "or"):
            top.add(gdstk.Polygon(plate.points, layer=METAL5[0], datatype=METAL5[1]))
        # the tab keeps clear of the metal4 tie from the vss track up to the shield at the right edge
        tab_x = x - 2.5
        box(top, METAL5, tab_x - 0.5, track_y[net] - 0.5, tab_x + 0.5, caps_y0 + 0.5)
        for layer in (VIA3, VIA4):
            via(top, layer, tab_x, track_y[net])
        box(top, METAL4, tab_x - 0.25, track_y[net] - 0.25, tab_x + 0.25, track_y[net] + 0.25)
        pins.append((net, tab_x, None, False))
        x += GROUP_GAP
    caps_x1 = x - GROUP_GAP + 1.0 - PLATE_RIM

    # strip series: equal strips side by side, a dummy at each end, junctions joined on metal1
    def strip_pads(name):
        """The metal1 pads of a strip's PCell, lower first."""
        return sorted(shapes(kit_cell(name), METAL1)[:2], key=lambda b: b[0][1])

    def strip_group(chain, x, y, upper):
        """Places a series from x with its strips' PCells at height y; the series' first net sits
        on the upper pads when upper is set. Returns the right edge, the strips' centres (dummies
        included) and the series' two ends as (net, x, pad y, upper)."""
        cell = kit_cell(chain[0][0])
        w = devices[chain[0][0]][2]["w"]
        pads = strip_pads(chain[0][0])
        pad = [(b[0][1] + b[1][1]) / 2 for b in pads]
        members = [None] + chain + [None]
        centres = []
        for k, member in enumerate(members):
            x0 = x + k * (w + STRIP_GAP)
            top.add(gdstk.Reference(cell, (x0, y)))
            centres.append(x0 + w / 2)
            if member is None:
                box(top, METAL2, x0 + w / 2 - 0.15, y + pad[0] - 0.15, x0 + w / 2 + 0.15, y + pad[1] + 0.15)
                via(top, VIA1, x0 + w / 2, y + pad[0])
                via(top, VIA1, x0 + w / 2, y + pad[1])
                pins.append(("vss", x0 + w / 2, y + pad[0], False))

        # the series runs up one strip and down the next
        ends = []
        for k, (_, entry, exit_net) in enumerate(chain):
            entry_upper = upper == (k % 2 == 0)
            if k + 1 < len(chain):
                side = 0 if entry_upper else 1
                b = pads[side]
                box(top, METAL1, centres[k + 1] - w / 2 + b[0][0], y + b[0][1], centres[k + 2] - w / 2 + b[1][0], y + b[1][1])
            if k == 0:
                ends.append((entry, centres[1], y + pad[1 if entry_upper else 0], entry_upper))
            if k == len(chain) - 1:
                ends.append((exit_net, centres[k + 1], y + pad[0 if entry_upper else 1], not entry_upper))
        return x + len(members) * (w + STRIP_GAP) - STRIP_GAP, centres, ends

    def lead(net, x, y, upper, left_x):
        """A series end to its track: straight down from a lower pad, over the group's left side from an upper one."""
        if not upper:
            pins.append((net, x, y, True))
            return
        box(top, METAL1, x - 0.15, y - 0.13, x + 0.15, y + 1.0)
        via(top, VIA1, x, y + 0.8)
        box(top, METAL2, left_x - 0.15, y + 0.65, x + 0.15, y + 0.95)
        pins.append((net, left_x, y + 0.8, False))

    # the filter series and its switch at the left end, beside the filter caps
    switch = kit_cell(bypass)
    switch_width, switch_height = mos_size(switch)
    strip_width = devices[filter_chain[0][0]][2]["w"]
    filter_x = column_x0 + 1.0
    switch_x = filter_x + (len(filter_chain) + 2) * (strip_width + STRIP_GAP) - STRIP_GAP + 1.5
    even = len(filter_chain) % 2 == 0
    upper_pad = strip_pads(filter_chain[0][0])[1]
    _, centres, ends = strip_group(filter_chain, filter_x, pad_y - (upper_pad[0][1] + upper_pad[1][1]) / 2, even)
    for net, px, py, upper in ends:
        if net != FILTERED:
            lead(net, px, py, upper, centres[0] - 0.8)
    end_x = centres[-2]

    switch_y = pad_y - 0.6 - switch_height
    drain, gate_net, source, _ = transistors[bypass][1]
    left, right, gate = mos(top, switch, switch_x, switch_y, gate_below=True)
    strip_pin(top, right, switch_y, switch_y + 0.5)
    box(top, METAL1, left - 0.15, switch_y + switch_height - 0.3, left + 0.15, vgn_y + 0.2)
    via(top, VIA1, left, vgn_y)
    pins += [(drain, right, switch_y + 0.25, False), (gate_net, *gate, True)]
    box(top, THICK_OXIDE, switch_x - 0.27, switch_y - 0.8, switch_x + switch_width + 0.27, switch_y + switch_height + 0.52)
    switch_tap = kit["alec_bias_tap_switch"]
    tap_y = switch_y - 0.8 - 1.0 - TAP_HEIGHT
    top.add(gdstk.Reference(switch_tap, (switch_x, tap_y)))
    box(top, METAL1, left - 0.15, tap_y + 0.05, left + 0.15, tap_y + TAP_HEIGHT - 0.05)
    pins.append(("vss", left, tap_y + TAP_HEIGHT / 2, True))

    # the other strip series and the transistors
    x = switch_x + switch_width + 0.65 + GROUP_GAP
    for base, chain in series.items():
        if base in filters:
            continue
        x, centres, ends = strip_group(chain, x, row_y0 + 2.5 - strip_pads(chain[0][0])[0][0][1], False)
        for net, px, py, upper in ends:
            lead(net, px, py, upper, centres[0] - 0.8)
        x += GROUP_GAP

    # transistors in one row over their substrate tie, gates led out on the left
    tap = kit["alec_bias_tap_row"]
    mos_y = row_y0 + 2.5
    row_x0 = x + 0.5
    x = row_x0
    for name in row_mos:
        drain, gate_net, source, _ = transistors[name][1]
        device = kit_cell(name)
        source_x, drain_x, gate = mos(top, device, x, mos_y)
        strip_pin(top, source_x, mos_y, mos_y + 0.5)
        strip_pin(top, drain_x, mos_y, mos_y + 0.5)
        pins += [(source, source_x, mos_y + 0.25, False), (drain, drain_x, mos_y + 0.25, False), (gate_net, *gate, True)]
        x += mos_size(device)[0] + MOS_GAP
    row_x1 = x - MOS_GAP
    if row_mos:
        oxide_top = mos_y + max(mos_size(kit_cell(name))[1] for name in row_mos) + 0.8
        box(top, THICK_OXIDE, row_x0 - 0.27, mos_y - 0.52, row_x1 + 0.27, oxide_top)
        top.add(gdstk.Reference(tap, (row_x0 - 0.8, row_y0 + 0.6)))
        tap_x = row_x0 - 0.8 + tap_length - 0.6
        box(top, METAL1, tap_x - 0.15, row_y0 + 0.65, tap_x + 0.15, row_y0 + 0.6 + TAP_HEIGHT - 0.05)
        pins.append(("vss", tap_x, row_y0 + 0.6 + TAP_HEIGHT / 2, True))
        x = row_x0 - 0.8 + tap_length + GROUP_GAP

    right_edge = round(max(x - GROUP_GAP + 2.0, caps_x1), 2)

    # vgn: the last strip and the switch joined on metal2, up to metal5 at one point and over to the
    # filter caps, and out to the port on metal3; vss lines run beside it on metal2 and metal3, and
    # metal4 lies between the metal3 and metal5 parts
    box(top, METAL1, end_x - 0.15, pad_y - 0.13, end_x + 0.15, vgn_y + 0.2)
    via(top, VIA1, end_x, vgn_y)
    box(top, METAL2, end_x - 0.15, vgn_y - 0.15, left + 0.15, vgn_y + 0.15)
    stack_x = round((end_x + left) / 2, 2)
    box(top, METAL3, end_x - 0.25, vgn_y - TRACK_WIDTH / 2, right_edge, vgn_y + TRACK_WIDTH / 2)
    for layer in (VIA2, VIA3, VIA4):
        via(top, layer, stack_x, vgn_y)
    box(top, METAL4, stack_x - 0.25, vgn_y - 0.25, stack_x + 0.25, vgn_y + 0.25)
    holes.append(gdstk.rectangle((stack_x - 1.0, vgn_y - 1.0), (stack_x + 1.0, vgn_y + 1.0)))
    for y in (pad_y, pad_y + 1.6):
        box(top, METAL2, end_x - 1.0, y - 0.15, right_edge - 0.5, y + 0.15)
        box(top, METAL3, end_x - 1.0, y - TRACK_WIDTH / 2, right_edge, y + TRACK_WIDTH / 2)
    box(top, METAL2, left + 0.6, pad_y, right_edge - 0.5, pad_y + 1.6)
    shield_x = [end_x - 0.6] + [stack_x + 1.6 + 2.0 * k for k in range(int((right_edge - stack_x - 3.0) / 2.0))]
    vss_m4.append(gdstk.rectangle((sheet_x1, pad_y - 1.5), (right_edge - 0.3, pad_y + 3.3)))

    # filter caps in a block, lower plates merged into one vgn sheet inside a vss ring
    plates = []
    for k, name in enumerate(filter_caps):
        column, row = k % columns, k // columns
        mim_x = sheet_x0 + PLATE_RIM + column * (unit_w + MIM_GAP)
        mim_y = sheet_y0 + PLATE_RIM + row * (unit_l + MIM_GAP)
        top.add(gdstk.Reference(kit_cell(name), (mim_x, mim_y)))
        plates.append(gdstk.rectangle((mim_x - PLATE_RIM, mim_y - PLATE_RIM),
                                      (mim_x + unit_w + PLATE_RIM, mim_y + unit_l + PLATE_RIM)))
    sheet = gdstk.boolean(plates, [], "or")
    outside = gdstk.offset(sheet, RING_GAP + RING_WIDTH, join="miter")
    ring = gdstk.boolean(outside, gdstk.offset(sheet, RING_GAP, join="miter"), "not")
    gap = gdstk.rectangle((sheet_x1, vgn_y - 1.5), (sheet_x1 + RING_GAP + RING_WIDTH + 1.0, vgn_y + 1.5))
    ring = gdstk.boolean(ring, gap, "not")
    for polygon in sheet + ring:
        top.add(gdstk.Polygon(polygon.points, layer=METAL5[0], datatype=METAL5[1]))
    box(top, METAL5, sheet_x1 - 0.5, vgn_y - 0.5, stack_x + 0.5, vgn_y + 0.5)
    for side in (-1, 1):
        y0 = vgn_y + side * 1.5
        box(top, METAL5, sheet_x1 + RING_GAP, min(y0, y0 + side * 1.0), stack_x + 0.5, max(y0, y0 + side * 1.0))
        via(top, VIA4, stack_x, y0 + side * 0.5)

    # one topmetal1 sheet over every cap and the metal5 part of vgn
    caps_y1 = max([caps_y0 + 1.0] + [polygon.bounding_box()[1][1] for polygon in tm1])
    tm1 += outside
    tm1.append(gdstk.rectangle((sheet_x1, vgn_y - 2.5), (stack_x + 2.5, caps_y1)))
    for polygon in gdstk.boolean(tm1, [], "or"):
        top.add(gdstk.Polygon(polygon.points, layer=TOPMETAL1[0], datatype=TOPMETAL1[1]))

    # vss shield on metal4 under the filter caps, in stripes narrower than the slit rule's limit
    stripes_x0, stripes_x1 = sheet_x0 - RING_GAP - RING_WIDTH, sheet_x1 + RING_GAP + RING_WIDTH
    stripes = math.ceil((stripes_x1 - stripes_x0 + STRIPE_GAP) / (STRIPE_WIDTH + STRIPE_GAP))
    pitch = math.floor((stripes_x1 - stripes_x0 + STRIPE_GAP) / stripes * 100) / 100
    for k in range(stripes):
        x0 = round(stripes_x0 + k * pitch, 2)
        x1 = stripes_x1 if k == stripes - 1 else x0 + pitch - STRIPE_GAP
        vss_m4.append(gdstk.rectangle((x0, sheet_y0 - RING_GAP - RING_WIDTH), (x1, sheet_y1 + RING_GAP + RING_WIDTH)))
    vss_m4.append(gdstk.rectangle((right_edge - 1.3, track_y["vss"] - 0.25), (right_edge - 0.3, pad_y)))
    via(top, VIA3, right_edge - 0.8, track_y["vss"])
    shield = gdstk.boolean(gdstk.boolean(vss_m4, [], "or"), holes, "not")
    for polygon in shield:
        top.add(gdstk.Polygon(polygon.points, layer=METAL4[0], datatype=METAL4[1]))

    def on_shield(x, y):
        return all(gdstk.inside([(x + dx, y + dy) for dx in (-0.2, 0.2) for dy in (-0.2, 0.2)], shield))

    # the ring tied to the top plates above and to the shield below, along its lower and left sides
    ring_y, ring_x = sheet_y0 - RING_GAP - RING_WIDTH / 2, sheet_x0 - RING_GAP - RING_WIDTH / 2
    spots = [(x0, ring_y) for x0 in (sheet_x0 - 1.5 + 2.0 * k for k in range(int((sheet_x1 - sheet_x0) / 2.0) + 2))]
    spots += [(ring_x, y) for y in (sheet_y0 + 2.0 * k for k in range(int((sheet_y1 - sheet_y0) / 2.0)))]
    for x0, y0 in spots:
        if x0 > sheet_x1 + 1.5:
            continue
        box(top, TOPVIA1, x0 - 0.21, y0 - 0.21, x0 + 0.21, y0 + 0.21)
        for dx in (-0.5, 0.5):
            if on_shield(x0 + dx, y0):
                via(top, VIA4, x0 + dx, y0)

    # the shield lines beside vgn, tied up to metal4
    for x0 in shield_x:
        for y in (pad_y, pad_y + 1.6):
            via(top, VIA2, x0, y)
            if on_shield(x0, y):
                via(top, VIA3, x0, y)

    # risers and tracks; the ports reach the right edge
    spans = {}
    for net, px, py, with_via in pins:
        if py is not None:
            box(top, METAL2, px - 0.15, track_y[net] - 0.15, px + 0.15, py + 0.15)
            via(top, VIA2, px, track_y[net])
            if with_via:
                via(top, VIA1, px, py)
        lo, hi = spans.get(net, (px, px))
        spans[net] = (min(lo, px), max(hi, px))
    for net, y in track_y.items():
        lo, hi = spans[net]
        if net in ports:
            hi = right_edge
        box(top, METAL3, lo - 0.25, y - TRACK_WIDTH / 2, hi + (0 if net in ports else 0.25), y + TRACK_WIDTH / 2)

    # port labels
    for net in ports:
        if net != FILTERED and net not in track_y:
            sys.exit(f"error: the port {net} has no device")
        y = vgn_y if net == FILTERED else track_y[net]
        box(top, METAL3_PIN, right_edge - 1.0, y - TRACK_WIDTH / 2, right_edge, y + TRACK_WIDTH / 2)
        top.add(gdstk.Label(net, (right_edge - 0.5, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    finish(__file__, top, GDS, PICTURE, f", {count} filter caps in {columns} x {rows}")


run(globals(), draw, 800, 500)
