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


# ---------------------------------------------------------------- power
def test_total_power_in_microwatts():
    assert flow_reports.power_uw(case("power.rpt")) == pytest.approx(37.602, rel=1e-9)


def test_power_report_that_does_not_add_up_or_is_zero_fails():
    text = case("power.rpt")
    with pytest.raises(ReportError):
        flow_reports.power_uw(text.replace("3.7602e-05 100.0%", "7.5204e-05 100.0%"))
    with pytest.raises(ReportError):
        flow_reports.power_uw(text.replace("3.7602e-05 100.0%", "3.7602e-05x 100.0%"))
    zero = "\n".join(line if not line.startswith("Total") else
                     "Total                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00 100.0%"
                     for line in text.splitlines())
    with pytest.raises(ReportError):
        flow_reports.power_uw(zero)
    with pytest.raises(ReportError):
        flow_reports.power_uw("")


# ---------------------------------------------------------------- activity
READ_VCD = "[INFO RCX-0045] Extract 480 nets\nAnnotated 1716 pin activities.\n"


def test_activity_pins_counted():
    assert flow_reports.activity_pins(READ_VCD, case("activity.rpt")) == (1716, 0)
    log = "Annotated 35 pin activities.\n"
    assert flow_reports.activity_pins(log, "vcd            35\nunannotated  1681\n") == (35, 1681)


def test_activity_that_did_not_take_fails():
    with pytest.raises(ReportError):
        flow_reports.activity_pins("Annotated 0 pin activities.\n", "unannotated  1716\n")
    with pytest.raises(ReportError):
        flow_reports.activity_pins("[INFO ORD-0030] Using 2 thread(s).\n", case("activity.rpt"))
    with pytest.raises(ReportError):
        flow_reports.activity_pins(READ_VCD + READ_VCD, case("activity.rpt"))


def test_activity_report_that_disagrees_or_is_garbled_fails():
    with pytest.raises(ReportError):
        flow_reports.activity_pins(READ_VCD.replace("1716", "1715"), case("activity.rpt"))
    with pytest.raises(ReportError):
        flow_reports.activity_pins(READ_VCD, "vcd          17x6\nunannotated     0\n")
    with pytest.raises(ReportError):
        flow_reports.activity_pins(READ_VCD, "vcd          1716\n")
    with pytest.raises(ReportError):
        flow_reports.activity_pins(READ_VCD, "")


def test_vcd_clock_off_the_sdc_period_fails():
    warning = "[WARNING STA-1452] clock clk vcd period 250.000 differs from SDC clock period 125.000\n"
    with pytest.raises(ReportError):
        flow_reports.activity_pins(READ_VCD + warning, case("activity.rpt"))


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
