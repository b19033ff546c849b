import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_report  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def summary(route=None, drc=None, slow=None, fast=None):
    return flow_report.summary(route or case("flow_route.log"), drc if drc is not None else case("flow_drc.rpt"),
                               slow or case("flow_check_slow.log"), fast or case("flow_check_fast.log"))


# KNOWN ANSWERS
def test_figures_of_the_cases():
    figures = summary()
    assert figures["violations"] == 2
    assert figures["slack_slow_ns"] == pytest.approx(1.4306)
    assert figures["slack_fast_ns"] == pytest.approx(0.5120)


def test_last_router_iteration_counts():
    assert flow_report.route_violations(case("flow_route.log")) == 1


def test_clean_route_has_no_violation():
    route = case("flow_route.log").replace("= 1.", "= 0.")
    assert summary(route=route, drc="")["violations"] == 0


def test_antenna_nets_are_violations():
    slow = case("flow_check_slow.log").replace("antenna_nets = 0", "antenna_nets = 3")
    assert summary(slow=slow)["violations"] == 5


# WORST OF SETUP AND HOLD
def test_worst_of_setup_and_hold_in_either_order():
    slow = case("flow_check_slow.log")
    swapped = slow.replace("setup_slack_ns = 114.4666", "setup_slack_ns = 1.4306").replace(
        "hold_slack_ns = 1.4306", "hold_slack_ns = 114.4666")
    assert summary(slow=slow)["slack_slow_ns"] == pytest.approx(1.4306)
    assert summary(slow=swapped)["slack_slow_ns"] == pytest.approx(1.4306)


def test_negative_slack_is_kept():
    fast = case("flow_check_fast.log").replace("hold_slack_ns = 2.0480", "hold_slack_ns = -0.0730")
    assert summary(fast=fast)["slack_fast_ns"] == pytest.approx(-0.0730)


def test_more_violations_of_drc_report_and_log_wins():
    route = case("flow_route.log").replace("= 1.", "= 7.")
    assert summary(route=route)["violations"] == 7


# MISSING OR GARBLED INPUT
def test_route_log_without_count_fails():
    with pytest.raises(flow_report.ReportError, match="DRT-0199"):
        summary(route="[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(flow_report.ReportError, match="unreadable line"):
        summary(drc=case("flow_drc.rpt") + "<?xml version='1.0'?>\n")


@pytest.mark.parametrize("line", ["hold_slack_ns = 1.4306", "antenna_nets = 0", "untimed_endpoints = 0"])
def test_missing_figure_fails(line):
    with pytest.raises(flow_report.ReportError, match="not one"):
        summary(slow=case("flow_check_slow.log").replace(line, ""))


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan", "1.2.3"])
def test_unusable_slack_fails(value):
    with pytest.raises(flow_report.ReportError):
        summary(fast=case("flow_check_fast.log").replace("2.0480", value))


def test_untimed_endpoint_fails():
    fast = case("flow_check_fast.log").replace("untimed_endpoints = 0", "untimed_endpoints = 2")
    with pytest.raises(flow_report.ReportError, match="untimed"):
        summary(fast=fast)


def test_missing_file_fails_with_a_message(tmp_path, capsys):
    code = flow_report.main(["--route-log", str(CASES / "flow_route.log"), "--drc", str(tmp_path / "none.rpt"),
                             "--slow", str(CASES / "flow_check_slow.log"), "--fast", str(CASES / "flow_check_fast.log")])
    assert code == 1
    assert "DRC report" in capsys.readouterr().err
