from pathlib import Path

import pytest

from alec import gmid, kit

TABLES = Path(__file__).parent.parent / "build" / "gmid"


def operating_current(device, width, length, vgs, vds, folder):
    sign = gmid.DEVICES[device]["sign"]
    deck = "\n".join([
        f"operating point of {device}",
        *kit.model_lines(),
        ".temp 27",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        f"xm1 d g 0 0 {device} w={width}u l={length}u",
        ".control",
        "op",
        'echo "drain_current = $&i(vd)"',
        ".endc",
        ".end",
    ]) + "\n"
    output = kit.run(deck, folder)
    line = next(line for line in output.splitlines() if line.startswith("drain_current ="))
    return abs(float(line.split("=")[1]))


@pytest.mark.parametrize("device, length, gm_id, width", [
    ("sg13_hv_nmos", 2.0, 6.0, 4.0),
    ("sg13_hv_pmos", 2.0, 4.6, 8.0),
    ("sg13_hv_nmos", 2.0, 20.0, 20.0),
])
def test_table_point_against_operating_point(tmp_path, device, length, gm_id, width):
    point = gmid.at_gm_id(gmid.load(TABLES, device, length), gm_id)
    measured = operating_current(device, width, length, point["vgs_v"], gmid.DEVICES[device]["vds"], tmp_path)
    assert measured == pytest.approx(point["id_a_per_um"] * width, rel=0.03)


def test_gm_id_outside_the_table_fails():
    with pytest.raises(ValueError, match="outside"):
        gmid.at_gm_id(gmid.load(TABLES, "sg13_hv_nmos", 2.0), 60.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load(tmp_path, "sg13_hv_nmos", 2.0)
