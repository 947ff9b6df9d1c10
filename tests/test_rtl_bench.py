# ============================================================================
# test_rtl_bench.py  log reading and failures of the Icarus benches
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import rtl_bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "rtl_bench.py"

LOGIC = ("failures", "FAIL at ")
RESET = ("unknowns", "unknown output at ")


# ---------------------------------------------------------------- log reading
def test_known_counts():
    log = "FAIL at 1.0 ns: a\nFAIL at 2.0 ns: b\nFAIL at 3.0 ns: c\nsummary: checks=40 failures=3\n"
    assert rtl_bench.parse(log, *LOGIC) == 3
    assert rtl_bench.parse("setup\nsummary: checks=40 failures=0\n", *LOGIC) == 0
    log = "unknown output at 5.0 ns, x: ...\nsummary: checks=9 unknowns=4\n"
    assert rtl_bench.parse(log, *RESET) == 4


@pytest.mark.parametrize("log", [
    "",
    "FAIL at 1.0 ns: a\n",                                               # truncated
    "summary: checks=40 failures=0\nFAIL at 9.0 ns: late\n",             # summary not last
    "summary: checks=40 failures=0\nsummary: checks=40 failures=0\n",    # two summaries
    "summary: checks=40 failures=O\n",                                   # garbled digit
    "summary: checks=40 failures=-1\n",
    "summary: checks=0 failures=0\n",                                    # nothing checked
    "FAIL at 1.0 ns: a\nsummary: checks=40 failures=0\n",                # count hides a miss
    "summary: checks=40 failures=2\n",                                   # count without misses
    "summary: checks=3 failures=4\n",
    "summary: checks=40 unknowns=0\n",                                   # another bench's figure
    "time limit reached\n",
])
def test_garbled_or_truncated_logs_fail(log):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(log, *LOGIC)


def test_reset_count_needs_its_miss_lines():
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse("summary: checks=9 unknowns=2\n", *RESET)
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse("unknown output at 5.0 ns, x\nsummary: checks=9 unknowns=0\n", *RESET)


# ---------------------------------------------------------------- random draws
def test_failed_draws_counted():
    log = ("draw failed: draw 3 (phase 1, count 6, dac 674, pd 0): a plate rose at 5.0 ns\n"
           "draw failed: draw 9 (phase 2, count 4, dac 12, pd 1): cmp_clk high at 9.0 ns\n"
           "summary: checks=900 unknowns=0 draws=24 failed_draws=2\n")
    assert rtl_bench.parse(log, *RESET) == 0
    assert rtl_bench.parse_draws(log) == 2
    assert rtl_bench.parse_draws("summary: checks=900 unknowns=0 draws=20 failed_draws=0\n") == 0


@pytest.mark.parametrize("log", [
    "summary: checks=900 unknowns=0\n",                                      # no draws
    "summary: checks=900 unknowns=0 draws=19 failed_draws=0\n",              # too few draws
    "summary: checks=900 unknowns=0 draws=24 failed_draws=25\n",
    "summary: checks=900 unknowns=0 draws=24 failed_draws=1\n",              # count without a name
    "draw failed: draw 3: a plate rose\nsummary: checks=900 unknowns=0 draws=24 failed_draws=0\n",
    "summary: checks=900 unknowns=0 draws=24 failed=0\n",                    # garbled field
])
def test_draw_counts_that_disagree_fail(log):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse_draws(log)


# ---------------------------------------------------------------- whole runs
def bench(tmp_path, testbench, top):
    return subprocess.run([sys.executable, str(SCRIPT), "logic", "--dir", str(tmp_path),
                           "--testbench", str(CASES / testbench), "--top", top],
                          capture_output=True, text=True)


def test_run_prints_the_count(tmp_path):
    result = bench(tmp_path, "rtl_bench_two_failures.sv", "two_failures_tb")
    assert result.returncode == 0
    assert result.stdout == "failures = 2\n"


@pytest.mark.parametrize("testbench, top", [
    ("rtl_bench_broken.sv", "broken_tb"),
    ("rtl_bench_fatal.sv", "fatal_tb"),
    ("rtl_bench_missing.sv", "missing_tb"),
])
def test_a_bench_that_cannot_run_prints_no_figure(tmp_path, testbench, top):
    result = bench(tmp_path, testbench, top)
    assert result.returncode != 0
    assert "=" not in result.stdout
