from pathlib import Path

import pytest

from alec import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


def names(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in "xXcC"]


def test_npn_gets_selft_and_shorted_devices_go():
    text, npn, dropped = netlist.simulated((CASES / "magic.spice").read_text())
    assert names(text) == ["X0", "X2", "X5", "X6", "C0"]
    assert (npn, dropped) == (1, 3)
    assert "X2 rb rb vss vss npn13g2 nx=1 selft=0" in text.splitlines()
    assert ".subckt alec_core vdd vss ta a01 rb" in text and text.rstrip().endswith(".ends")


def test_array_dummy_goes_with_its_inner_wiring():
    text, npn, dropped = netlist.simulated((CASES / "array.spice").read_text())
    assert names(text) == ["X2", "X3", "Cw2", "Cw3", "Cw4"]
    assert (npn, dropped) == (0, 2)
    assert "Rfloat0 net_4 0 1e15" in text.splitlines()


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no device"):
        netlist.simulated(".subckt alec_sinks vss vgn\n.ends\n")


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown device"):
        netlist.simulated("X0 a b c d nokit_nmos w=1u l=1u\n")


def test_selft_given_twice_fails():
    with pytest.raises(ValueError, match="already sets selft"):
        netlist.simulated(".subckt alec_core c b vss\nX0 c b vss vss npn13g2 nx=1 selft=1\n.ends\n")
