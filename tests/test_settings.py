from pathlib import Path

import pytest

from alec import datasheet, plots

CASES = Path(__file__).parent / "cases" / "settings"


def points():
    found = datasheet.setting_points(CASES / "alec", [0, 3])
    found.update(datasheet.setting_points(CASES / "alec_track", [1, 2]))
    return found


def test_figures_of_each_setting_and_corner():
    found = points()
    assert len(found) == 12
    assert found[(3, "typical")]["slope_pct_k"] == pytest.approx(0.15)
    assert found[(3, "slow_cold")]["fs_cold_ma"] == pytest.approx(1.9287)
    assert found[(3, "slow_cold")]["fs_hot_ma"] == pytest.approx(2.2953)
    assert found[(1, "fast_hot")]["fs_27_ma"] == pytest.approx(2.99053, rel=1e-5)
    assert found[(0, "typical")]["slope_pct_k"] == 0


def test_table_lists_settings_in_order_with_their_runs():
    text = "\n".join(datasheet.setting_table(points(), [([0, 3], "run A"), ([1, 2], "run B")]))
    assert text.index("   * - 00\n     - typical") < text.index("   * - 01\n     - typical") \
        < text.index("   * - 10\n     - typical") < text.index("   * - 11\n     - typical")
    assert "   * - 11\n     - slow_cold\n     - 0.1380\n     - 1.929\n     - 2.125\n     - 2.295" in text
    assert "settings 00 and 11 from run A, and settings 01 and 10 from run B" in text
    assert "leaves out the silicon spread" in text


def test_figure_line_reader():
    figures = datasheet.read_figures(CASES / "alec" / "spec" / "tempco" / "typical_tc_3" / "run.log")
    assert figures["fs_at_27"] == pytest.approx(2.55e-3)
    assert "TEMP" not in figures


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no slope_pct_k"):
        datasheet.setting_points(CASES / "garbled", [3], ["typical"])


def test_missing_run_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.setting_points(CASES / "alec", [2])


def test_flat_setting_is_the_deck_default():
    assert datasheet.tempco_folder("run", 0, "typical") == Path("run/spec/tempco/typical")
    assert datasheet.tempco_folder("run", 2, "fast_hot") == Path("run/spec/tempco/fast_hot_tc_2")


def test_settings_plot_has_four_rising_curves_at_each_corner():
    figure = plots.plot_settings([(CASES / "alec", (0, 3)), (CASES / "alec_track", (1, 2))])
    assert [axes.get_title() for axes in figure.axes] == ["typical", "slow_cold", "fast_hot"]
    for axes in figure.axes:
        labels = [line.get_label() for line in axes.get_lines()]
        assert sorted(labels) == ["tc1 tc0 = 00", "tc1 tc0 = 01", "tc1 tc0 = 10", "tc1 tc0 = 11"]
    lines = figure.axes[0].get_lines()
    rise = {line.get_label(): line.get_ydata()[-1] - line.get_ydata()[0] for line in lines}
    assert rise["tc1 tc0 = 00"] == pytest.approx(0, abs=1e-9)
    assert 0 < rise["tc1 tc0 = 01"] < rise["tc1 tc0 = 10"] < rise["tc1 tc0 = 11"]
    assert rise["tc1 tc0 = 11"] == pytest.approx(2.55 * 0.0015 * 125, rel=1e-3)


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        plots.plot_settings([(CASES / "garbled", (3,))])
