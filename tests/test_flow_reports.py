# ============================================================================
# test_flow_reports.py  figures read from OpenROAD reports
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def paths(text):
    blocks = text.split("Startpoint:")[1:]
    return ["Startpoint:" + block for block in blocks]


# ---------------------------------------------------------------- slack
def test_known_slack_is_read_exactly():
    assert flow_reports.worst_slack(paths(case("setup.rpt"))[2]) == 2.53


def test_worst_of_several_paths_in_both_orders():
    blocks = paths(case("setup.rpt"))
    assert flow_reports.worst_slack("".join(blocks)) == 2.39
    assert flow_reports.worst_slack("".join(reversed(blocks))) == 2.39


def test_negative_slack_keeps_its_sign_in_both_orders():
    blocks = paths(case("hold.rpt"))
    assert flow_reports.worst_slack(blocks[0]) == -0.23
    assert flow_reports.worst_slack("".join(blocks)) == -0.23
    assert flow_reports.worst_slack("".join(reversed(blocks))) == -0.23


def test_sign_that_disagrees_with_status_fails():
    text = case("setup.rpt").replace("2.3900   slack (MET)", "-2.3900   slack (MET)")
    with pytest.raises(ReportError):
        flow_reports.worst_slack(text)


def test_garbled_slack_fails():
    text = case("hold.rpt").replace("-0.2300   slack", "-0.2x00   slack")
    with pytest.raises(ReportError):
        flow_reports.worst_slack(text)


def test_truncated_report_fails():
    text = case("hold.rpt")
    with pytest.raises(ReportError):
        flow_reports.worst_slack(text[:text.rindex("data required time")])


def test_report_without_paths_fails():
    with pytest.raises(ReportError):
        flow_reports.worst_slack("No paths found.\n")
    with pytest.raises(ReportError):
        flow_reports.worst_slack("")


def test_unconstrained_design_fails():
    flow_reports.require_empty("\n  \n", "check_setup")
    with pytest.raises(ReportError):
        flow_reports.require_empty("Warning: There are 3 unconstrained endpoints.\n", "check_setup")


# ---------------------------------------------------------------- leakage
def test_leakage_in_nanowatts():
    assert flow_reports.leakage_nw(case("power.rpt")) == pytest.approx(1.875, rel=1e-9)


def test_power_report_in_other_units_or_cut_fails():
    text = case("power.rpt")
    with pytest.raises(ReportError):
        flow_reports.leakage_nw(text.replace("(Watts)", "(mW)"))
    with pytest.raises(ReportError):
        flow_reports.leakage_nw(text[:text.index("Total   ")])
    with pytest.raises(ReportError):
        flow_reports.leakage_nw(text.replace("1.8750e-09", "1.87x0e-09"))


# ---------------------------------------------------------------- violations
def test_route_violations_counted():
    assert flow_reports.route_violations(case("route_drc.rpt"), case("route.log")) == 2


def test_clean_route_needs_a_zero_count_in_the_log():
    clean_log = case("route.log").replace("= 2.", "= 0.")
    assert flow_reports.route_violations("", clean_log) == 0
    with pytest.raises(ReportError):
        flow_reports.route_violations("", case("route.log"))
    with pytest.raises(ReportError):
        flow_reports.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_antenna_violations_counted_once():
    assert flow_reports.antenna_violations(case("session.log")) == 1
    with pytest.raises(ReportError):
        flow_reports.antenna_violations("[INFO ORD-0030] Using 2 thread(s).\n")


# ---------------------------------------------------------------- flow settings
def test_flow_settings_read_or_missing():
    text = "RCX_RULES: /nokit/rcx.rules\nLIB_FILES: /nokit/tt.lib   \n"
    values = flow_reports.make_variables(text, ["RCX_RULES", "LIB_FILES"])
    assert values == {"RCX_RULES": "/nokit/rcx.rules", "LIB_FILES": "/nokit/tt.lib"}
    with pytest.raises(ReportError):
        flow_reports.make_variables("RCX_RULES: \n", ["RCX_RULES"])
