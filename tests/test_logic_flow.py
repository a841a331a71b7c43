import shutil
from pathlib import Path

import pytest

import logic_flow

CASES = Path(__file__).resolve().parent / "cases" / "logic_flow"
NAMES = ["setup_slack_ns", "hold_slack_ns", "cell_count", "cell_area_um2", "core_area_um2"]


def test_route_violations_counted_from_the_report():
    assert logic_flow.route_violations(CASES / "route_drc.rpt", CASES / "route_excerpt.txt") == 2


def test_clean_route_reads_zero(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert logic_flow.route_violations(tmp_path / "route_drc.rpt", tmp_path / "route.log") == 0


def test_route_report_and_log_must_agree(tmp_path):
    shutil.copy(CASES / "route_drc.rpt", tmp_path)
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(tmp_path / "route_drc.rpt", tmp_path / "route.log")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(tmp_path / "route_drc.rpt", CASES / "route_excerpt.txt")


def test_route_log_without_a_count_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(CASES / "route_drc.rpt", tmp_path / "route.log")


def test_timing_figures_read():
    figures = logic_flow.read_figures((CASES / "timing_excerpt.txt").read_text(), NAMES)
    assert figures["setup_slack_ns"] == pytest.approx(0.1344)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0212)
    assert figures["cell_count"] == 775


def test_missing_figure_fails():
    text = (CASES / "timing_excerpt.txt").read_text().replace("hold_slack_ns", "hold_slack")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_figures(text, NAMES)


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan", "-"])
def test_untimed_or_unreadable_slack_fails(value):
    text = (CASES / "timing_excerpt.txt").read_text().replace("0.1344", value)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_figures(text, NAMES)
