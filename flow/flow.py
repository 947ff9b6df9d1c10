#!/usr/bin/env python3
# ============================================================================
# flow.py  stock OpenROAD flow and corner timing of ntcsar_ctrl
# ============================================================================
"""Run the stock flow on ntcsar_ctrl in FOLDER and print its figures.

The flow runs from synthesis to the final database in FOLDER/orfs. The
routed design is then timed in one OpenROAD session for each corner, with
parasitics extracted by OpenRCX and a 5 percent derate. Leakage and power
are read at the typical corner, power both at the default switching
activity and at the activity of the logic testbench's alternating
conversions, simulated in Icarus on the final netlist. Without FOLDER,
SIGNOFF_DIR is used.
"""

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

import flow_reports
from flow_reports import ReportError

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "flow" / "config.mk"
SDC     = ROOT / "flow" / "ntcsar_ctrl.sdc"
THREADS = 2

sys.path.insert(0, str(ROOT / "benches"))
import rtl_bench  # noqa: E402

# logic testbench, and the design's instance in it, which is the VCD's scope
TESTBENCH     = ROOT / "tests" / "rtl" / "ntcsar_ctrl_tb.sv"
TESTBENCH_TOP = "ntcsar_ctrl_tb"
SCOPE         = f"{TESTBENCH_TOP}/dut"

SESSION = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx}

check_setup -verbose > {folder}/checks.rpt
report_checks -path_delay max -group_path_count 10 -digits 4 > {folder}/setup.rpt
report_checks -path_delay min -group_path_count 10 -digits 4 > {folder}/hold.rpt
report_power -digits 4 > {folder}/power.rpt
{activity}check_antennas
"""

ACTIVITY = """\
read_vcd -scope {scope} {vcd}
report_activity_annotation > {folder}/activity.rpt
report_power -digits 4 > {folder}/power_activity.rpt
"""


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit status {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- activity
def simulate_activity(netlist, folder):
    """VCD of the logic testbench's alternating conversions on the netlist.

    The final netlist runs with the kit's functional cell models at zero
    delay, and every check of the window must pass.
    """
    models = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, TESTBENCH]
    for source in sources:
        if not source.is_file():
            raise FlowError(f"missing {source}")

    folder.mkdir()
    image = folder / "activity.vvp"
    vcd = folder / "activity.vcd"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-I", str(TESTBENCH.parent), "-s", TESTBENCH_TOP,
         "-o", str(image)] + [str(source) for source in sources], folder / "compile.log")
    run(["vvp", "-n", str(image), f"+activity={vcd}"], folder / "activity.log")

    try:
        failures = rtl_bench.parse(read(folder / "activity.log"), "failures", "FAIL at ")
    except rtl_bench.BenchError as error:
        raise FlowError(f"activity run: {error}")
    if failures:
        raise FlowError(f"activity run: {failures} failed checks on the final netlist")
    if not vcd.is_file():
        raise FlowError("the activity run wrote no VCD")
    return vcd


def main(argv):
    if len(argv) > 1 or (not argv and "SIGNOFF_DIR" not in os.environ):
        print(__doc__, file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0] if argv else os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]

    # A calling make hands its command-line variables down in MAKEFLAGS, and
    # the stock Makefile must not see them, so they are dropped.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    start = time.monotonic()

    try:
        # settings of the stock flow
        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "RCX_RULES",
                 "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES"]
        printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                                 capture_output=True, text=True, env=environment)
        if printed.returncode != 0:
            raise FlowError(f"make could not print the flow's settings: {printed.stderr.strip()}")
        settings = flow_reports.make_variables(printed.stdout, names)
        libraries = {"slow": settings["SLOW_LIB_FILES"], "fast": settings["FAST_LIB_FILES"],
                     "typical": settings["LIB_FILES"]}
        for corner, files in libraries.items():
            if len(files.split()) != 1:
                raise FlowError(f"one Liberty file expected at the {corner} corner: {files}")

        # synthesis to final database, always from a clean folder
        for stale in [work, folder / "activity"] + [folder / corner for corner in libraries]:
            shutil.rmtree(stale, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
        run(make + ["finish"], folder / "flow.log", env=environment)
        odb = pathlib.Path(settings["RESULTS_DIR"]) / "6_final.odb"
        if not odb.is_file():
            raise FlowError(f"the flow left no {odb}")

        # switching of the final netlist in the logic testbench
        vcd = simulate_activity(pathlib.Path(settings["RESULTS_DIR"]) / "6_final.v", folder / "activity")

        # timing, one corner a session, and power at the typical one
        for corner, liberty in libraries.items():
            reports = folder / corner
            reports.mkdir()
            activity = ACTIVITY.format(scope=SCOPE, vcd=vcd, folder=reports) if corner == "typical" else ""
            script = reports / "session.tcl"
            script.write_text(SESSION.format(odb=odb, liberty=liberty, sdc=SDC, activity=activity,
                                             rcx=settings["RCX_RULES"], folder=reports))
            run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(script)],
                reports / "session.log")
            flow_reports.require_empty(read(reports / "checks.rpt"), f"check_setup at {corner}")

        # figures
        route = pathlib.Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"
        route_log = pathlib.Path(settings["LOG_DIR"]) / "5_2_route.log"
        figures = {
            "violations": flow_reports.route_violations(read(route), read(route_log))
            + flow_reports.antenna_violations(read(folder / "typical" / "session.log")),
        }
        for corner in ("slow", "fast"):
            figures[f"setup_slack_{corner}_ns"] = flow_reports.worst_slack(read(folder / corner / "setup.rpt"))
            figures[f"hold_slack_{corner}_ns"] = flow_reports.worst_slack(read(folder / corner / "hold.rpt"))
        typical = folder / "typical"
        figures["leakage_nw"] = flow_reports.leakage_nw(read(typical / "power.rpt"))
        figures["power_default_uw"] = flow_reports.power_uw(read(typical / "power.rpt"))
        figures["power_activity_uw"] = flow_reports.power_uw(read(typical / "power_activity.rpt"))
        figures["activity_pins"], figures["unannotated_pins"] = flow_reports.activity_pins(
            read(typical / "session.log"), read(typical / "activity.rpt"))

    except (FlowError, ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr)

    print(f"violations = {figures['violations']}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"leakage_nw = {figures['leakage_nw']:.2f}")
    print(f"power_default_uw = {figures['power_default_uw']:.2f}")
    print(f"power_activity_uw = {figures['power_activity_uw']:.2f}")
    print(f"activity_pins = {figures['activity_pins']}")
    print(f"unannotated_pins = {figures['unannotated_pins']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
