# ============================================================================
# flow_reports.py  figures read from OpenROAD reports
# ============================================================================

import re


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- slack
# One line a path, "  35.8669   slack (MET)", as report_checks prints it.
SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slack(text):
    """Least slack, in ns, of every path in a report_checks report."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        number, status = match.groups()
        if number.startswith("-") != (status == "VIOLATED"):
            raise ReportError(f"slack and status disagree: {line.strip()}")
        slacks.append(float(number))

    if not slacks:
        raise ReportError("no path in the timing report")

    starts = sum(1 for line in text.splitlines() if line.startswith("Startpoint:"))
    if starts != len(slacks):
        raise ReportError(f"{starts} paths but {len(slacks)} slacks, the report is cut short")
    return min(slacks)


# ---------------------------------------------------------------- constraints
def require_empty(text, what):
    """check_setup prints nothing for a fully constrained design."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise ReportError(f"{what}: {lines[0].strip()}")


# ---------------------------------------------------------------- power
POWER_HEADER = ["Group", "Internal", "Switching", "Leakage", "Total"]
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+")


def power_total(text):
    """Internal, switching, leakage and total of report_power, in W."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split() == POWER_HEADER]
    if len(headers) != 1:
        raise ReportError("power report header not found")
    if not lines[headers[0] + 1].rstrip().endswith("Power (Watts)"):
        raise ReportError("power report is not in watts")

    totals = [POWER_TOTAL.match(line) for line in lines[headers[0]:]]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} Total rows in the power report")
    values = [float(number) for number in totals[0].groups()]
    if min(values) < 0:
        raise ReportError("negative power in the Total row")
    internal, switching, leakage, total = values
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise ReportError("the Total row does not add up")
    return values


def leakage_nw(text):
    """Leakage of the Total row of report_power, converted from W to nW."""
    return power_total(text)[2] * 1e9


def power_uw(text):
    """Total power of report_power, converted from W to uW."""
    total = power_total(text)[3]
    if total == 0:
        raise ReportError("zero total power")
    return total * 1e6


# ---------------------------------------------------------------- activity
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$", re.MULTILINE)
ANNOTATION_ROW = re.compile(r"^([a-z_]+)\s+(\d+)$")
VCD_PERIOD = re.compile(r"STA-1452|STA-1453|vcd period|no vcd transitions")


def activity_pins(log, annotation):
    """Pins that took their activity from the VCD, and pins left without.

    log is the session's output, which holds read_vcd's count and its
    clock warnings, and annotation is report_activity_annotation's table.
    A VCD that annotates nothing, or whose clock is not the SDC's, fails.
    """
    counts = ANNOTATED.findall(log)
    if len(counts) != 1:
        raise ReportError(f"{len(counts)} read_vcd counts in the session log, one expected")
    if VCD_PERIOD.search(log):
        raise ReportError("the VCD's clock differs from the SDC's")

    origins = {}
    for line in annotation.splitlines():
        if not line.strip():
            continue
        match = ANNOTATION_ROW.match(line.strip())
        if not match:
            raise ReportError(f"unreadable annotation line: {line.strip()}")
        origins[match.group(1)] = int(match.group(2))
    if "unannotated" not in origins:
        raise ReportError("no unannotated count in the annotation report")

    annotated = int(counts[0])
    if origins.get("vcd", 0) != annotated:
        raise ReportError(f"read_vcd annotated {annotated} pins, the report gives {origins.get('vcd', 0)}")
    if annotated == 0:
        raise ReportError("the VCD annotated no pin")
    return annotated, origins["unannotated"]


# ---------------------------------------------------------------- violations
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def route_violations(drc_report, route_log):
    """Violations left by the detailed router.

    An empty DRC report is only trusted when the router's last count in
    its log agrees with it, so a report written short fails.
    """
    counted = sum(1 for line in drc_report.splitlines()
                  if line.strip().startswith("violation type:"))
    logged = ROUTE_COUNT.findall(route_log)
    if not logged:
        raise ReportError("no violation count in the routing log")
    if int(logged[-1]) != counted:
        raise ReportError(f"routing log gives {logged[-1]} violations, its report {counted}")
    return counted


def antenna_violations(log):
    """Nets that break the antenna rule, from one check_antennas."""
    found = ANTENNA_COUNT.findall(log)
    if len(found) != 1:
        raise ReportError(f"{len(found)} antenna counts in the log, one expected")
    return int(found[0])


# ---------------------------------------------------------------- flow settings
def make_variables(text, names):
    """Values of the stock Makefile's print-NAME targets, "NAME: value"."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"flow settings not printed: {' '.join(missing)}")
    return values
