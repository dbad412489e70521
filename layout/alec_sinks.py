"""Layout of the alec_sinks unit array, written to build/gds/alec_sinks.gds.

Run with the project's Python from the project root. The kit's PCells and the
picture need KLayout, so the script calls itself under `klayout -zz` for those
two steps and draws everything else with gdstk.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import box, finish, klayout, run, shapes, via  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "alec_sinks.gds"
DEVICES = ROOT / "build" / "gds" / "alec_sinks_devices.gds"
PICTURE = ROOT / "doc" / "alec_sinks_layout.png"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, THICK_OXIDE = (29, 0), (30, 0), (49, 0), (50, 0), (44, 0)
METAL1_PIN, METAL3_PIN, METAL3_TEXT = (8, 2), (30, 2), (30, 25)

CONTACT = 0.16
TAP_WIDTH, TAP_GAP, UNIT_GAP = 0.3, 0.5, 0.6
PAD_NEAR, PAD_FAR = 0.24, 0.64
TRACK_PITCH, TRACK_WIDTH = 0.5, 0.24
SHIELD_WIDTH, SHIELD_GAP = 0.38, 0.55
BUS_PITCH, BUS_WIDTH = 1.0, 0.5
GATE_TO_ACTIV, LINE_GAP = 0.07, 0.7


def draw():
    import gdstk

    sys.path.insert(0, str(ROOT))
    from alec.placement import CASCODE, DUMMY, REPLICA, REPLICA_ROW, ROWS, SINK, SIZE, THERMOMETER, placement

    DEVICES.parent.mkdir(parents=True, exist_ok=True)
    wanted = {
        "alec_sinks_sink": ("nmosHV", {"w": f"{SINK['w']}u", "l": f"{SINK['l']}u", "ng": "1"}),
        "alec_sinks_cascode": ("nmosHV", {"w": f"{CASCODE['w']}u", "l": f"{CASCODE['l']}u", "ng": "1"}),
        "alec_sinks_tap": ("ptap1", {"w": f"{TAP_WIDTH}u", "l": f"{SINK['w']}u"}),
    }
    klayout(__file__, "devices", wanted=repr(wanted), out=DEVICES)
    kit = {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}
    sink, cascode, tap = kit["alec_sinks_sink"], kit["alec_sinks_cascode"], kit["alec_sinks_tap"]

    # device geometry from the pcells
    if CASCODE["w"] < SINK["w"]:
        sys.exit("error: the shared diffusion needs a cascode at least as wide as the sink")
    sink_strips, cascode_strips = shapes(sink, METAL1), shapes(cascode, METAL1)
    sink_gate, cascode_gate = shapes(sink, GATPOLY)[0], shapes(cascode, GATPOLY)[0]
    tap_metal = shapes(tap, METAL1)[0]
    shift = sink_strips[-1][0][0] - cascode_strips[0][0][0]
    if CASCODE["w"] > SINK["w"]:
        shift = max(shift, sink_gate[1][0] + GATE_TO_ACTIV - shapes(cascode, ACTIV)[0][0][0])

    # the shared node takes the cascode's contacts only, because the two pcells space their
    # contacts differently once the widths differ and overlapping contacts become bars
    shared_x = sink_strips[-1][0][0] - 1e-6
    sink.remove(*[
        polygon for polygon in sink.polygons
        if (polygon.layer, polygon.datatype) in (CONT, METAL1, METAL1_PIN) and polygon.bounding_box()[0][0] > shared_x
    ])
    drain = cascode_strips[-1]
    drain_x0, drain_x1 = drain[0][0] + shift, drain[0][0] + shift + 0.3
    cascode_right = shapes(cascode, ACTIV)[-1][1][0] + shift
    tap_x = -TAP_GAP - TAP_WIDTH
    vss_x0, vss_x1 = tap_x + tap_metal[0][0], sink_strips[0][1][0]
    pitch_x = round(cascode_right + UNIT_GAP + TAP_GAP + TAP_WIDTH, 2)

    # vertical plan: a vss shield on metal4 over each gate line, the drain tracks between the
    # two and those that do not fit above the cascode line, so no drain wire crosses vgn
    gn_y = -(PAD_NEAR + PAD_FAR) / 2
    cn_y = cascode_gate[1][1] - 0.18 + (PAD_NEAR + PAD_FAR) / 2
    inside = int((cn_y - gn_y - 2 * SHIELD_GAP) / TRACK_PITCH + 1e-6) + 1
    track_y = [gn_y + SHIELD_GAP + k * TRACK_PITCH for k in range(min(inside, SIZE))]
    track_y += [cn_y + SHIELD_GAP + k * TRACK_PITCH for k in range(SIZE - len(track_y))]
    row_top = max(track_y[-1] + SHIELD_GAP, cn_y + LINE_GAP)
    pitch_y = round(row_top - gn_y + 0.05, 1)

    unit = {}
    for kind in ("active", "dummy"):
        cell = gdstk.Cell(f"alec_sinks_{kind}")
        cell.add(gdstk.Reference(sink), gdstk.Reference(cascode, (shift, 0)), gdstk.Reference(tap, (tap_x, 0)))

        # gate contacts
        pads = []
        for gate, y, dx in ((sink_gate, gn_y, 0), (cascode_gate, cn_y, shift)):
            gx0, gx1 = gate[0][0] + dx, gate[1][0] + dx
            count = max(1, int((gx1 - gx0 - 0.14 - CONTACT) / (CONTACT + 0.18) + 1e-6) + 1)
            span = count * CONTACT + (count - 1) * 0.18
            first = (gx0 + gx1 - span) / 2
            if y < 0:
                box(cell, GATPOLY, gx0, y - 0.15, gx1, gate[0][1])
            else:
                box(cell, GATPOLY, gx0, gate[1][1], gx1, y + 0.15)
            for k in range(count):
                x = first + k * (CONTACT + 0.18)
                box(cell, CONT, x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
            pads.append((first - 0.05, first + span + 0.05))
            box(cell, METAL1, first - 0.05, y - 0.2, first + span + 0.05, y + 0.2)
            if kind == "active":
                via(cell, VIA1, (gx0 + gx1) / 2, y)

        # source and tap on vss, drain widened for its via
        box(cell, METAL1, vss_x0, 0, vss_x1, SINK["w"])
        box(cell, METAL1, drain_x0, 0, drain_x1, drain[1][1])
        for x0, x1, y1 in ((vss_x0, vss_x1, SINK["w"]), (drain_x0, drain_x1, drain[1][1])):
            x = (x0 + x1) / 2
            box(cell, METAL2, x - 0.15, 0.15, x + 0.15, y1 - 0.15)
            y = 0.3
            while y < y1 - 0.3 + 1e-6:
                via(cell, VIA1, x, y)
                via(cell, VIA2, x, y)
                y += 0.5

        # dummies tie both gates and the shared node to the source
        if kind == "dummy":
            box(cell, METAL1, vss_x0, gn_y - 0.2, pads[0][1], gn_y + 0.2)
            box(cell, METAL1, vss_x0, cn_y - 0.2, pads[1][1], cn_y + 0.2)
            box(cell, METAL1, vss_x0, gn_y - 0.2, vss_x1, cn_y + 0.2)
            box(cell, METAL1, vss_x0, SINK["w"] / 2 - 0.15, cascode_strips[0][1][0] + shift, SINK["w"] / 2 + 0.15)
        unit[kind] = cell

    matrix = placement()
    rows, columns = range(-1, ROWS + 1), range(-1, SIZE + 1)
    left, right = tap_x - 0.3, (SIZE + 1) * pitch_x + cascode_right + 0.3
    bottom, top = gn_y - 1.0, (ROWS + 1) * pitch_y + max(track_y[-1], cn_y) + 0.5
    segments = ["vss"] + THERMOMETER + ["sb3", "sb2", "sb1", "sb0", "iref", "irefg"]
    bus_x = {name: right + 1.0 + k * BUS_PITCH for k, name in enumerate(segments)}
    spine_x = {"vgn": left - 1.0, "vcn": left - 2.0}

    top_cell = gdstk.Cell("alec_sinks")
    box(top_cell, THICK_OXIDE, left - 0.2, gn_y - 0.6, right + 0.2, (ROWS + 1) * pitch_y + cn_y + 0.6)
    for row in rows:
        y0 = (row + 1) * pitch_y
        for column in columns:
            x0 = (column + 1) * pitch_x
            ring = row in (-1, ROWS) or column in (-1, SIZE)
            name = DUMMY if ring else matrix[row][column]
            top_cell.add(gdstk.Reference(unit["dummy" if name == DUMMY else "active"], (x0, y0)))

            # vss column line and drain stub, the stub through every track
            vss_mid, drain_mid = x0 + (vss_x0 + vss_x1) / 2, x0 + (drain_x0 + drain_x1) / 2
            stub_top = track_y[-1]
            via(top_cell, VIA3, vss_mid, y0 + gn_y)
            via(top_cell, VIA3, vss_mid, y0 + cn_y)
            if column in (-1, SIZE):
                stub_top = max(stub_top, cn_y)
                via(top_cell, VIA3, drain_mid, y0 + cn_y)
            else:
                via(top_cell, VIA3, drain_mid, y0 + track_y[column])
            box(top_cell, METAL3, drain_mid - 0.15, y0 + track_y[0] - 0.15, drain_mid + 0.15, y0 + stub_top + 0.15)

        # gate lines from the spines
        shield_end = {gn_y: bus_x["vss"], cn_y: bus_x["vss"]}
        for net, y in (("vgn", gn_y), ("vcn", cn_y)):
            if net == "vgn" and row == REPLICA_ROW:
                continue
            box(top_cell, METAL2, spine_x["vcn"] - 0.25, y0 + y - 0.15, right, y0 + y + 0.15)
            via(top_cell, VIA2, spine_x[net], y0 + y)

        # the replica gates leave to the right on a line of their own, away from the vgn spine,
        # because coupling from irefg onto vgn would pass the core's noise around the gate filter
        if row == REPLICA_ROW:
            box(top_cell, METAL2, left, y0 + gn_y - 0.15, bus_x["irefg"] + BUS_WIDTH / 2, y0 + gn_y + 0.15)
            via(top_cell, VIA2, bus_x["irefg"], y0 + gn_y)
            shield_end[gn_y] = bus_x["irefg"]

        # shields and drain tracks to their buses
        for y in (gn_y, cn_y):
            box(top_cell, METAL4, left, y0 + y - SHIELD_WIDTH / 2, shield_end[y] + BUS_WIDTH / 2, y0 + y + SHIELD_WIDTH / 2)
            via(top_cell, VIA3, bus_x["vss"], y0 + y)
        for k, y in enumerate(track_y):
            net = "vss" if row in (-1, ROWS) else {DUMMY: "vss", REPLICA: "iref"}.get(matrix[row][k], matrix[row][k])
            x1 = bus_x[net] + BUS_WIDTH / 2
            box(top_cell, METAL4, left, y0 + y - TRACK_WIDTH / 2, x1, y0 + y + TRACK_WIDTH / 2)
            via(top_cell, VIA3, bus_x[net], y0 + y)

    # the vss column lines also cover the gates, which shields vgn from the drain tracks above
    for column in columns:
        x0 = (column + 1) * pitch_x
        box(top_cell, METAL3, x0 + (vss_x0 + vss_x1) / 2 - 0.2, bottom, x0 + drain_x0 - 0.3, top)

    # buses, spines and port labels
    for net, x in list(bus_x.items()) + list(spine_x.items()):
        box(top_cell, METAL3, x - BUS_WIDTH / 2, bottom, x + BUS_WIDTH / 2, top)
        box(top_cell, METAL3_PIN, x - BUS_WIDTH / 2, top - 1.0, x + BUS_WIDTH / 2, top)
        top_cell.add(gdstk.Label(net, (x, top - 0.5), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    finish(__file__, top_cell, GDS, PICTURE, f", unit pitch {pitch_x} x {pitch_y} um")


run(globals(), draw, 900, 1100)
