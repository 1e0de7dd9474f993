import shutil
from pathlib import Path

import pytest

from essaline import flowbench
from essaline.spice import BenchError

CASES = Path(__file__).parent / "cases"


def test_route_counts_are_the_last_ones():
    figures = flowbench.route_figures(CASES / "flow_route.log")
    assert figures == {"route_violations": 4, "antenna_violations": 1}


def test_route_log_without_a_count_fails(tmp_path):
    with pytest.raises(BenchError, match="violation count"):
        flowbench.route_figures(CASES / "flow_route_no_count.log")
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.route_figures(tmp_path / "5_2_route.log")


def test_corner_slack_and_power():
    figures = flowbench.corner_figures(CASES / "flow_corner.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.38)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.22)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.07)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.07)
    assert figures["power_slow_mw"] == pytest.approx(1.10)
    assert figures["power_fast_mw"] == pytest.approx(1.60)
    assert figures["power_mw"] == pytest.approx(1.34)
    assert figures["power_max_mw"] == pytest.approx(1.60)


def test_corners_in_the_other_order():
    # the same report with the sections reversed and the slow corner's power the higher
    figures = flowbench.corner_figures(CASES / "flow_corner_swapped.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.38)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.07)
    assert figures["power_slow_mw"] == pytest.approx(2.30)
    assert figures["power_mw"] == pytest.approx(1.34)
    assert figures["power_max_mw"] == pytest.approx(2.30)


def test_worst_slack_in_either_order():
    table = ["Group   Slack", "-------", "a   0.50", "b   -0.25"]
    assert flowbench.worst_slack(table, "t") == -0.25
    assert flowbench.worst_slack(table[:2] + table[:1:-1], "t") == -0.25


def test_garbled_or_missing_corner_report_fails(tmp_path):
    with pytest.raises(BenchError, match="fast hold slack"):
        flowbench.corner_figures(CASES / "flow_corner_garbled.rpt")
    with pytest.raises(BenchError, match="no fast hold section"):
        flowbench.corner_figures(CASES / "flow_corner_no_hold.rpt")
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.corner_figures(tmp_path / "6_corner.rpt")
    with pytest.raises(BenchError, match="No paths found"):
        flowbench.worst_slack(["No paths found."], "t")
    with pytest.raises(BenchError, match="no path group"):
        flowbench.worst_slack(["Group   Slack", "-------"], "t")
    with pytest.raises(BenchError, match="no single Total line"):
        flowbench.total_power_w(["Group  Internal  Switching  Leakage  Total"], "t")


def test_size_leaves_out_taps_and_fill():
    figures = flowbench.size_figures(CASES / "flow_metrics.json")
    assert figures["cell_count"] == 914 - 265
    assert figures["area_um2"] == pytest.approx(7249.45 - 331.568)
    assert figures["core_area_um2"] == pytest.approx(19590)


def test_garbled_or_missing_metrics_fail(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        flowbench.size_figures(CASES / "flow_metrics_garbled.json")
    broken = tmp_path / "6_report.json"
    broken.write_text('{"finish__design__instance__count": 914,')
    with pytest.raises(BenchError, match="not JSON"):
        flowbench.size_figures(broken)
    with pytest.raises(BenchError, match="can't be read"):
        flowbench.size_figures(tmp_path / "none.json")


def test_whole_run_read_from_its_folders(tmp_path):
    logs = tmp_path / "logs" / flowbench.STAGE_PATH
    reports = tmp_path / "reports" / flowbench.STAGE_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    with pytest.raises(BenchError, match="corner report"):
        flowbench.read_run(tmp_path)
    shutil.copy(CASES / "flow_corner.rpt", reports / "6_corner.rpt")
    figures = flowbench.read_run(tmp_path)
    assert figures["route_violations"] == 4
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.38)
    assert figures["cell_count"] == 649


def test_figures_print_without_exponents():
    assert flowbench.describe("route_violations", 0) == "route_violations = 0"
    assert flowbench.describe("setup_slack_slow_ns", -0.3804) == "setup_slack_slow_ns = -0.380"
    assert flowbench.describe("core_area_um2", 28010.6) == "core_area_um2 = 28011"
