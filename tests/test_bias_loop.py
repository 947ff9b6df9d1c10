# ============================================================================
# test_bias_loop.py  loop break and figures of the bias loop bench
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bias_loop  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_break_moves_every_gate_but_the_diode():
    opened, moved = bias_loop.open_loop((ROOT / "spice" / "bias.spice").read_text())
    lines = opened.splitlines()
    assert lines[0] == ".subckt bias_open VDDA VSS pd nbias loopin"
    # eight K units and the start-up clear device
    assert moved == 9
    gates = {line.split()[0]: line.split()[2] for line in lines[1:] if line.startswith("xm")}
    assert gates["xmn1"] == "nbias"
    assert all(gates[f"xmn2{unit}"] == "loopin" for unit in "abcdefgh")
    assert gates["xmclr"] == "loopin"
    assert gates["xmp3"] == "pgate"


def test_continuation_lines_are_joined():
    netlist = ".subckt bias VDDA VSS pd nbias\nxm1 out nbias VSS VSS\n+ sky130_fd_pr__nfet_01v8 w=1 l=2\n.ends\n"
    opened, moved = bias_loop.open_loop(netlist)
    assert moved == 1
    assert "xm1 out loopin VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2" in opened


def test_missing_subcircuit_or_gate_fails():
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_loop(".subckt vcm VDDA VSS pd fast vcm\n.ends\n")
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_loop(".subckt bias VDDA VSS pd nbias\nxr1 nbias VSS VSS sky130_fd_pr__res_high_po w=1 l=2\n.ends\n")


def test_figures_known_answer_and_failures():
    text = "loop_gain = 4.451e-01\nloop_gain_dc = 4.40e-01\nibias_ua = 1.0301e+01\n"
    figures = bias_loop.parse_figures(text)
    assert figures["loop_gain"] == pytest.approx(0.4451)
    assert figures["ibias_ua"] == pytest.approx(10.301)
    with pytest.raises(bias_loop.BenchError):
        bias_loop.parse_figures(text.replace("loop_gain_dc", "lost"))
    with pytest.raises(bias_loop.BenchError):
        bias_loop.parse_figures("loop_gain = 4.451e-01\nloop_gain_dc = 4.40e-01\nibias_ua = 3.0e-06\n")
    with pytest.raises(bias_loop.BenchError):
        bias_loop.parse_figures("loop_gain = 4.4x1e-01\nloop_gain_dc = 4.40e-01\nibias_ua = 1.0e+01\n")
