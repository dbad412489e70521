from pathlib import Path

import pytest

from alec import linearity

CASES = Path(__file__).parent / "cases"


def figures(name):
    return linearity.figures(linearity.read_sweep(CASES / name))


def test_bow_shows_in_inl_not_dnl():
    result = figures("bow.dat")
    assert result["inl_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert result["inl_signed_lsb"] > 0
    assert result["dnl_lsb"] == pytest.approx(0.8 * 254 / (127 * 128), rel=1e-4)
    assert result["lsb_ua"] == pytest.approx(10.0, rel=1e-9)


def test_single_step_error():
    result = figures("step.dat")
    ratio = 255.4 / 255
    assert result["dnl_signed_lsb"] == pytest.approx(1.4 / ratio - 1, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(128.4 / ratio - 128, abs=1e-6)


@pytest.mark.parametrize("name, dnl_sign, inl_sign", [("low_then_high.dat", 1, -1), ("high_then_low.dat", 1, 1)])
def test_worst_of_unequal_errors_in_either_order(name, dnl_sign, inl_sign):
    result = figures(name)
    ratio = 255.15 / 255
    assert result["dnl_signed_lsb"] == pytest.approx(dnl_sign * (1.45 / ratio - 1), abs=1e-6)
    expected_inl = 190.7 / ratio - 191 if inl_sign < 0 else 64.45 / ratio - 64
    assert result["inl_signed_lsb"] == pytest.approx(expected_inl, abs=1e-6)


@pytest.mark.parametrize("name, words", [("missing.dat", "200 codes"), ("garbled.dat", "not a number")])
def test_bad_input_fails(name, words):
    with pytest.raises(ValueError, match=words):
        linearity.read_sweep(CASES / name)


def test_flat_curve_fails():
    with pytest.raises(ValueError):
        linearity.errors([1e-6] * 256)


def staircase(path, currents, step=60e-9, points=4):
    rows = []
    for code, current in enumerate(currents):
        for index in range(points):
            time = code * step + index * step / points
            settling = current if index else (currents[code - 1] if code else current)
            rows.append(f" {time:.9e} {code:d} {time:.9e} {settling:.9e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_staircase_reads_each_code_at_the_end_of_its_period(tmp_path):
    currents = linearity.read_sweep(CASES / "step.dat")
    read = linearity.read_staircase(staircase(tmp_path / "linearity.dat", currents))
    assert read == pytest.approx(currents, rel=1e-8)
    assert linearity.figures(read)["dnl_signed_lsb"] == pytest.approx(1.4 / (255.4 / 255) - 1, abs=1e-6)


def test_staircase_with_a_missing_code_fails(tmp_path):
    path = staircase(tmp_path / "linearity.dat", [code * 1e-5 for code in range(256)])
    lines = [line for line in path.read_text().splitlines() if line.split()[1] != "200"]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="1 codes missing, first 200"):
        linearity.read_staircase(path)


def test_staircase_garbled_fails(tmp_path):
    path = staircase(tmp_path / "linearity.dat", [code * 1e-5 for code in range(256)])
    path.write_text(path.read_text().replace(" 17 ", " 1x7 ", 1))
    with pytest.raises(ValueError, match="not a number"):
        linearity.read_staircase(path)
