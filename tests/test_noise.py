import math

import pytest

from alec import noise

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
