from pathlib import Path

import pytest

from alec import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_minimum_typical_maximum():
    rows = datasheet.read_rows(CASES / "config.toml")
    values = datasheet.read_values(CASES / "values.csv")
    lines, missing = datasheet.table(rows, values, "a test run")
    text = "\n".join(lines)
    assert "     - 14.2\n     - 16.1\n     - 17.7\n" in text
    assert "     - 0.1\n     - 0.2\n     - 0.5\n" in text
    assert missing == ["model_yield"]
    assert "not measured" in text
    assert "at least 99 (stretch)" in text
    assert "output noise at \\|code\\| 255" in text


def test_typical_prefers_the_nominal_run():
    points = [("typical sample 1", 3.0), ("typical", 1.0), ("slow_cold", 2.0)]
    assert datasheet.typical(points) == 1.0
    assert datasheet.typical([("slow_cold", 2.0)]) is None


def test_typical_under_a_rows_own_parameters():
    points = [("slow_cold tc=3", 27.2), ("typical tc=3", 18.9), ("fast_hot tc=3", 14.8)]
    assert datasheet.typical(points) == 18.9
    samples = [("typical tc=1 sample 1", 0.01), ("typical tc=1 sample 2", 0.03), ("slow_cold tc=1 sample 1", 0.5)]
    assert datasheet.typical(samples) == pytest.approx(0.02)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="fast_hot"):
        datasheet.read_values(CASES / "garbled.csv")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(CASES / "absent.csv")


def test_section_replaced_between_marks():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    result = datasheet.replace_section(text, f"{datasheet.BEGIN}\nnew\n{datasheet.END}")
    assert result == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"


def test_section_without_marks_fails():
    with pytest.raises(ValueError):
        datasheet.replace_section("head\ntail\n", "new")
    with pytest.raises(ValueError):
        datasheet.replace_section(f"{datasheet.END}\n{datasheet.BEGIN}\n", "new")


def test_rows_name_the_drawn_cells():
    config = CASES / "config.toml"
    assert datasheet.netlists(config, drawn=False) == "schematic, extracted alec_sinks and alec_core"
    assert datasheet.netlists(config, drawn=True) == "extracted alec_sinks and alec_core"
    rows = datasheet.read_rows(config)
    lines, _ = datasheet.table(rows, datasheet.read_values(CASES / "values.csv"), "a test run", "extracted alec_core")
    assert "     - extracted alec_core" in lines
