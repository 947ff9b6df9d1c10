#!/usr/bin/env python3
# ============================================================================
# rtl_bench.py  Icarus testbenches of the conversion control
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ntcsar_ctrl.sv"
INCLUDE = ROOT / "tests" / "rtl"

# name: testbench, top module, figure, prefix of the line that reports a miss
BENCHES = {
    "logic": ("tests/rtl/ntcsar_ctrl_tb.sv", "ntcsar_ctrl_tb", "failures", "FAIL at "),
    "reset": ("tests/rtl/ntcsar_ctrl_reset_tb.sv", "ntcsar_ctrl_reset_tb", "unknowns", "unknown output at "),
}

SUMMARY = re.compile(r"^summary: checks=(\d+) ([a-z_]+)=(\d+)((?: [a-z_]+=\d+)*)$")
DRAWS = re.compile(r" draws=(\d+) failed_draws=(\d+)$")

# The reset test must start the flops at random levels this many times.
MIN_DRAWS = 20


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- log
def parse(text, figure, miss_prefix):
    """Count of the named figure from a testbench log that ran to its end."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("empty log")
    summaries = [line for line in lines if line.startswith("summary:")]
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines, want exactly 1")
    if lines[-1] != summaries[0]:
        raise BenchError("the summary is not the last line")
    match = SUMMARY.match(summaries[0])
    if not match:
        raise BenchError(f"unreadable summary: {summaries[0]!r}")
    checks, name, count = int(match.group(1)), match.group(2), int(match.group(3))
    if name != figure:
        raise BenchError(f"summary gives {name}, want {figure}")
    if checks == 0 or count > checks:
        raise BenchError(f"{count} {figure} in {checks} checks")

    # The logic bench reports each failed check on one line. The reset test
    # reports a check once, however many ports it finds unknown there.
    misses = sum(line.startswith(miss_prefix) for line in lines)
    if figure == "failures" and misses != count:
        raise BenchError(f"{misses} failure lines against a count of {count}")
    if figure != "failures" and (misses > count or (misses == 0) != (count == 0)):
        raise BenchError(f"{misses} miss lines against a count of {count}")
    return count


def parse_draws(text):
    """Failed draws of the reset test's random flop states.

    The summary, which parse has read, gives the draws and the failed ones,
    and each failed draw has its own line.
    """
    summary = [line.rstrip() for line in text.splitlines() if line.startswith("summary:")]
    match = DRAWS.search(summary[-1]) if summary else None
    if not match:
        raise BenchError("no count of draws in the summary")
    draws, failed = int(match.group(1)), int(match.group(2))
    if draws < MIN_DRAWS:
        raise BenchError(f"{draws} draws, want at least {MIN_DRAWS}")
    if failed > draws:
        raise BenchError(f"{failed} failed draws in {draws}")
    named = sum(line.startswith("draw failed: ") for line in text.splitlines())
    if named != failed:
        raise BenchError(f"{named} failed draws named against a count of {failed}")
    return failed


# ---------------------------------------------------------------- run
def run(name, directory, testbench=None, top=None):
    default_bench, default_top, figure, miss_prefix = BENCHES[name]
    testbench = pathlib.Path(testbench or ROOT / default_bench)
    top = top or default_top
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / f"{name}.vvp"
    log = directory / f"{name}.log"

    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(testbench.parent), "-I", str(INCLUDE),
                                  "-s", top, "-o", str(image), str(RTL), str(testbench)],
                                 capture_output=True, text=True)
    (directory / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stderr}")

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}, see {log}")
    figures = {figure: parse(simulation.stdout, figure, miss_prefix)}
    if name == "reset":
        figures["failed_draws"] = parse_draws(simulation.stdout)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="work folder, default $SIGNOFF_DIR")
    parser.add_argument("--testbench", help="another testbench file")
    parser.add_argument("--top", help="its top module")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rtl_bench: no --dir and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = run(args.bench, pathlib.Path(folder), args.testbench, args.top)
    except (BenchError, OSError) as error:
        print(f"rtl_bench: {args.bench}: {error}", file=sys.stderr)
        return 1
    for figure, count in figures.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
