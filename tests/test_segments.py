import pytest

from alec import linearity

UNIT = 10e-6
IDEAL_THERMOMETER = [16 * UNIT] * 15
IDEAL_BINARY = [UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT]


def figures(thermometer, binary):
    return linearity.figures(linearity.segment_transfer(thermometer, binary))


def write_record(path, currents):
    path.write_text(" ".join(f"3.3 {value:.10e}" for value in currents) + "\n")


def test_ideal_segments_give_every_code():
    currents = linearity.segment_transfer(IDEAL_THERMOMETER, IDEAL_BINARY)
    assert currents == pytest.approx([code * UNIT for code in range(256)], abs=1e-15)
    assert figures(IDEAL_THERMOMETER, IDEAL_BINARY)["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_first_thermometer_segment_high():
    thermometer = [16.5 * UNIT] + IDEAL_THERMOMETER[1:]
    result = figures(thermometer, IDEAL_BINARY)
    # codes from 16 up carry the extra half unit, against a line through 255.5 units
    assert result["inl_signed_lsb"] == pytest.approx((127.5 - 0.5 * 16) / 255.5, abs=1e-9)
    assert result["dnl_signed_lsb"] == pytest.approx(1.5 * 255 / 255.5 - 1, abs=1e-9)


def test_binary_order_is_sb0_first():
    binary = [2 * UNIT, UNIT, 4 * UNIT, 8 * UNIT]
    currents = linearity.segment_transfer(IDEAL_THERMOMETER, binary)
    assert currents[1] == pytest.approx(2 * UNIT)
    assert currents[2] == pytest.approx(UNIT)
    assert figures(IDEAL_THERMOMETER, binary)["inl_lsb"] == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("first, last, sign", [(16.6, 15.8, 1), (15.4, 16.2, -1)])
def test_worst_of_unequal_errors_in_either_order(first, last, sign):
    thermometer = [first * UNIT] + IDEAL_THERMOMETER[1:14] + [last * UNIT]
    result = figures(thermometer, IDEAL_BINARY)
    full = 255 + (first - 16) + (last - 16)
    error = first - 16
    expected = (16 + error) * 255 / full - 16
    assert result["inl_signed_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["inl_signed_lsb"] * sign > 0


def test_wrong_segment_counts_fail():
    with pytest.raises(ValueError, match="not 15 and 4"):
        linearity.segment_transfer(IDEAL_THERMOMETER[1:], IDEAL_BINARY)
    with pytest.raises(ValueError, match="not 15 and 4"):
        linearity.segment_transfer(IDEAL_THERMOMETER, IDEAL_BINARY + [UNIT])


def test_nan_current_fails():
    with pytest.raises(ValueError, match="not a number"):
        linearity.segment_transfer(IDEAL_THERMOMETER, IDEAL_BINARY[:3] + [float("nan")])


def test_record_round_trip(tmp_path):
    record = tmp_path / "segments.dat"
    write_record(record, IDEAL_THERMOMETER + IDEAL_BINARY)
    thermometer, binary = linearity.read_segments(record)
    assert thermometer == pytest.approx(IDEAL_THERMOMETER)
    assert binary == pytest.approx(IDEAL_BINARY)


def test_short_record_fails(tmp_path):
    record = tmp_path / "segments.dat"
    write_record(record, IDEAL_THERMOMETER + IDEAL_BINARY[:3])
    with pytest.raises(ValueError, match="not 19 pairs"):
        linearity.read_segments(record)


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "segments.dat"
    write_record(record, IDEAL_THERMOMETER + IDEAL_BINARY)
    record.write_text(record.read_text().replace("1.6000000000e-04", "1.6x00e-04", 1))
    with pytest.raises(ValueError, match="not a number"):
        linearity.read_segments(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        linearity.read_segments(tmp_path / "segments.dat")
