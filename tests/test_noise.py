import math
from pathlib import Path

import pytest

from alec import noise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"

DUMP = """frequency = 1.000000e+06
inoise_spectrum = 1.0e-09
onoise_n.xdut.xbias.xrf.nr1 = 3.000000e-12
onoise_n.xdut.xbias.xrf.nr1_thermal = 3.000000e-12
onoise_n.xdut.xcore.xmpa.nsg13_hv_pmos = 1.000000e-12
onoise_q.xdut.xstart.xqr.qnpn13g2 = 2.000000e-12
onoise_n.xdut.xarray.xsinks.xu1.xsink.nsg13_hv_nmos = 1.200000e-11
onoise_n.xdut.xbias.xrf2.nr1 = 4.000000e-12
onoise_spectrum = {total}
"""


def write(tmp_path, total):
    path = tmp_path / "noise_devices.txt"
    path.write_text(DUMP.format(total=total))
    return path


def test_shares_of_filter_resistor_and_reference(tmp_path):
    total = math.sqrt(3 ** 2 + 1 + 2 ** 2 + 12 ** 2 + 4 ** 2) * 1e-12
    devices, read_total = noise.read_contributions(write(tmp_path, total))
    assert len(devices) == 5
    density, share = noise.share(devices, read_total, ["xdut.xbias.xrf"])
    assert density == pytest.approx(3e-12)
    assert share == pytest.approx(100 * 9 / 174)
    density, share = noise.share(devices, read_total, ["xdut.xcore", "xdut.xstart"])
    assert density == pytest.approx(math.sqrt(5) * 1e-12)
    assert share == pytest.approx(100 * 5 / 174)


def test_missing_total_fails(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text("onoise_r1 = 1e-12\n")
    with pytest.raises(ValueError, match="onoise_spectrum"):
        noise.read_contributions(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "1.3e-11x")
    with pytest.raises(ValueError, match="not a number"):
        noise.read_contributions(path)


def test_absent_group_fails(tmp_path):
    devices, total = noise.read_contributions(write(tmp_path, 1.3e-11))
    with pytest.raises(ValueError, match="no device"):
        noise.share(devices, total, ["xdut.xnothing"])


# filter resistor found by model and size

def test_spice_numbers():
    assert noise.spice_number("57.52u") == pytest.approx(57.52e-6)
    assert noise.spice_number("5.752e-05") == pytest.approx(57.52e-6)
    assert noise.spice_number("1.87Meg") == pytest.approx(1.87e6)
    assert noise.spice_number("0.5um") == pytest.approx(0.5e-6)
    with pytest.raises(ValueError, match="SPICE number"):
        noise.spice_number("57.52x3")


def test_filter_resistor_of_an_extracted_block():
    schematic = (CASES / "schematic.spice").read_text()
    assert noise.strip_size(schematic, "alec_bias", "xrf_") == ("rhigh", 0.5e-6, 57.52e-6)
    prefixes = noise.filter_resistor(schematic, (CASES / "extracted.spice").read_text(), "xdut.xbias")
    assert prefixes == ["xdut.xbias.x1", "xdut.xbias.x3", "xdut.xbias.x10"]
    devices, total = noise.read_contributions(CASES / "noise_devices.txt")
    density, share = noise.share(devices, total, prefixes)
    assert density == pytest.approx(math.sqrt(3) * 1e-12)
    assert share == pytest.approx(100 * 3 / 36)


def test_filter_resistor_of_the_schematic_block():
    schematic = (ROOT / "spice" / "alec_bias.sp").read_text()
    prefixes = noise.filter_resistor(schematic, schematic, "xbias")
    assert prefixes == [f"xbias.xrf_{index}" for index in range(1, 11)]


def test_lost_strip_fails():
    schematic = (CASES / "schematic.spice").read_text()
    extracted = (CASES / "extracted.spice").read_text().replace("vgn vss rhigh l=57.52u", "vgn vss rhigh l=57.6u")
    with pytest.raises(ValueError, match="not the schematic's 3"):
        noise.filter_resistor(schematic, extracted, "xdut.xbias")


def test_strips_of_two_sizes_fail():
    schematic = (CASES / "schematic.spice").read_text().replace("xrf_3 rf_2 vgn vss rhigh w=0.5u l=57.52u",
                                                                "xrf_3 rf_2 vgn vss rhigh w=1u l=57.52u")
    with pytest.raises(ValueError, match="2 sizes"):
        noise.strip_size(schematic, "alec_bias", "xrf_")
