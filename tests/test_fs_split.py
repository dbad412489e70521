from pathlib import Path

import pytest

from alec import fs_split

CASES = Path(__file__).parent / "cases" / "fs_split"


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


def test_only_the_group_keeps_its_draws():
    cells = (CASES / "cells.spice").read_text()
    lines = device_lines(fs_split.keep_draws(cells, fs_split.GROUPS["core npn pair"]))
    assert "mm_ok" not in lines["xq1_1"]
    for name in ("X0", "X1", "xmpa", "xr1", "xcp"):
        assert "mm_ok=0" in lines[name], name
    # the flag follows the model name, ahead of the instance parameters and the comment
    assert "npn13G2" in lines["xq1_1"] and "rppd mm_ok=0 w=1u" in lines["xr1"]


def test_array_group_reaches_extracted_devices():
    cells = (CASES / "cells.spice").read_text()
    lines = device_lines(fs_split.keep_draws(cells, fs_split.GROUPS["unit array"]))
    assert "mm_ok" not in lines["X0"] and "mm_ok" not in lines["X1"]
    assert "mm_ok=0" in lines["xmpa"] and "mm_ok=0" in lines["xq1_1"]
    assert "mm_ok=0" in lines["X2"] and "mm_ok=0" in lines["X3"]


def test_replica_goes_by_whole_net_names():
    cells = (CASES / "cells.spice").read_text()
    lines = device_lines(fs_split.keep_draws(cells, fs_split.GROUPS["array replica"]))
    # net_irefs and iref_s only contain the port names
    assert "mm_ok=0" in lines["X4"]
    lines = device_lines(fs_split.keep_draws(cells, fs_split.GROUPS["unit array"]))
    assert "mm_ok" not in lines["X4"]


@pytest.mark.parametrize("group, members", [
    ("core npn pair", {"xq1_1", "xq1_16", "xq2_64", "X21"}),
    ("core pmos units and cascodes", {"xmpa", "xmcb", "xmpr4", "xmcr4", "xmps", "xmcs", "X22"}),
    ("core nmos pair", {"xmna", "X20"}),
    ("core resistors", {"xr1", "xr2b", "X23"}),
    ("core cascode bias", {"xmpk", "X25"}),
    ("array replica", {"X2", "X3"}),
    ("bias cascode line", {"xmct", "xmbyc", "X30"}),
])
def test_each_group_draws_exactly_its_devices(group, members):
    cells = (CASES / "cells.spice").read_text()
    lines = device_lines(fs_split.keep_draws(cells, fs_split.GROUPS[group]))
    assert {name for name, line in lines.items() if "mm_ok" not in line} == members


def test_group_that_matches_nothing_fails():
    cells = (CASES / "cells.spice").read_text()
    with pytest.raises(ValueError, match="no device of alec_bias"):
        fs_split.keep_draws(cells, ("alec_bias", r"xmr[sc]"))


def test_all_keeps_every_draw():
    cells = (CASES / "cells.spice").read_text()
    assert "mm_ok" not in fs_split.keep_draws(cells, fs_split.GROUPS["all"])


def test_deck_gets_its_seed_and_one_operating_point():
    deck = fs_split.op_deck((CASES / "run.sp").read_text(), 12)
    assert ".option seed=12 method=gear" in deck
    assert "dc vout" not in deck and "\nop\nprint i(vsense)\n" in deck


def test_deck_without_seed_is_refused():
    with pytest.raises(ValueError):
        fs_split.op_deck("* no seed\n.control\nop\n.endc\n", 3)


def test_sigma_in_percent_of_mean():
    sigma, mean = fs_split.sigma_pct([0.99, 1.01])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(1.4142, rel=1e-3)
