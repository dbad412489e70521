from pathlib import Path

import pytest

from alec import flow_report
from alec.flow_report import ReportError

CASES = Path(__file__).parent / "cases" / "flow"
CORNERS = ["slow", "fast"]


def case(name, file):
    return (CASES / name / file).read_text()


def test_good_run_figures():
    values = flow_report.figures(CASES / "good", CASES / "good", CASES / "good", CORNERS)
    # setup binds at slow, hold at fast
    assert values["setup_slack_ns"] == pytest.approx(8.9239, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.1759, abs=1e-6)
    assert values["derate_pct"] == pytest.approx(5.0, abs=1e-9)
    assert values["route_violations"] == 0


def test_each_corner_kept_apart():
    slacks = flow_report.corner_slacks(case("good", "6_finish.rpt"), CORNERS)
    assert slacks == {"slow": {"max": 8.9239, "min": 0.2032}, "fast": {"max": 9.4392, "min": 0.1759}}


def test_routing_violations_counted():
    count = flow_report.route_violations(case("violations", "5_2_route.json"), case("violations", "5_route_drc.rpt"))
    assert count == 23


def test_route_metric_against_report():
    with pytest.raises(ReportError, match="lists 23"):
        flow_report.route_violations(case("good", "5_2_route.json"), case("violations", "5_route_drc.rpt"))


def test_smallest_derate_binds():
    sdc = ("set_timing_derate -early 0.9500\n"
           "set_timing_derate -late 1.0500\n"
           "set_timing_derate -net_delay -late 1.0300\n")
    assert flow_report.derate_pct(sdc) == pytest.approx(3.0)
    wide = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"
    assert flow_report.derate_pct(wide) == pytest.approx(10.0)


def test_derate_on_cells_only_fails():
    sdc = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    with pytest.raises(ReportError, match="net delays"):
        flow_report.derate_pct(sdc)


def test_missing_corner_section():
    with pytest.raises(ReportError, match="no section"):
        flow_report.corner_slacks(case("missing", "6_finish.rpt"), CORNERS)


def test_missing_corner():
    with pytest.raises(ReportError, match="corner typical"):
        flow_report.corner_slacks(case("good", "6_finish.rpt"), ["slow", "fast", "typical"])


def test_missing_late_derate():
    with pytest.raises(ReportError, match="no late derate"):
        flow_report.derate_pct(case("missing", "6_final.sdc"))


def test_missing_route_count():
    with pytest.raises(ReportError, match="no count"):
        flow_report.route_violations(case("missing", "5_2_route.json"), "")


def test_missing_drc_report():
    with pytest.raises(ReportError, match="5_route_drc.rpt"):
        flow_report.read(CASES / "missing" / "5_route_drc.rpt")


def test_missing_case_fails_whole():
    with pytest.raises(ReportError):
        flow_report.figures(CASES / "missing", CASES / "missing", CASES / "missing", CORNERS)


def test_garbled_slack():
    with pytest.raises(ReportError, match="fast min"):
        flow_report.corner_slacks(case("garbled", "6_finish.rpt"), CORNERS)


def test_garbled_derate():
    with pytest.raises(ReportError, match="derate factor"):
        flow_report.derate_pct(case("garbled", "6_final.sdc"))


def test_garbled_route_metrics():
    with pytest.raises(ReportError, match="not JSON"):
        flow_report.route_violations(case("garbled", "5_2_route.json"), "")


def test_command_line_exit_codes(tmp_path, capsys):
    where = Path("ihp-sg13g2") / "alec_decoder" / "base"
    for kind, folder in (("reports", "good"), ("logs", "good"), ("results", "good")):
        target = tmp_path / kind / where
        target.mkdir(parents=True)
        for file in (CASES / folder).iterdir():
            (target / file.name).write_bytes(file.read_bytes())
    assert flow_report.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["route_violations = 0", "setup_slack_ns = 8.9239", "hold_slack_ns = 0.1759", "derate_pct = 5"]

    (tmp_path / "reports" / where / "6_finish.rpt").write_text(case("garbled", "6_finish.rpt"))
    assert flow_report.main([str(tmp_path)]) == 1


def test_unconstrained_corner_fails():
    # OpenSTA gives 1e30 where a corner has no path
    text = case("good", "6_finish.rpt").replace("fast max 9.4392", "fast max 1000000000000000019884624838656.0000")
    with pytest.raises(ReportError, match="no real figure"):
        flow_report.corner_slacks(text, CORNERS)
