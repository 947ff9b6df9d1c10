# ============================================================================
# test_stress.py  known answers for the device-stress generator
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stress", ROOT / "benches" / "stress.py")
stress = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stress)

NETLIST = """\
* two levels
.subckt inv VDD VSS a y
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1
+ l=0.25 $ a comment
xc y VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends inv
.subckt top VDDA VSS in out
x1 VDDA VSS in mid inv
x2 VDDA VSS mid out inv
.ends top
"""


def devices(tmp_path, text=NETLIST, connect=None):
    path = tmp_path / "n.spice"
    path.write_text(text)
    return stress.mos_devices(stress.read_subckts([path]), "top", "xt", connect or {"VSS": "0", "VDDA": "vdda"})


def test_flattened_nodes(tmp_path):
    found = devices(tmp_path)
    assert ("xt.x1.xn", "xt.mid", "in", "0") in found
    assert ("xt.x2.xp", "out", "xt.mid", "vdda") in found
    assert len(found) == 4


def test_connected_port_takes_its_node(tmp_path):
    found = devices(tmp_path, connect={"VSS": "0", "VDDA": "vdda", "in": "vin"})
    assert ("xt.x1.xn", "xt.mid", "vin", "0") in found
    assert ("xt.x2.xn", "out", "xt.mid", "0") in found


def test_pairs_and_worst_instant(tmp_path):
    lines = stress.control_lines(devices(tmp_path))
    assert "let stress_pair = vecmax(abs(v(in)))" in lines
    assert "let stress_pair = vecmax(abs(v(xt.mid) - v(vdda)))" in lines
    assert "  let stress_wave = abs(v(xt.mid) - v(vdda))" in lines
    assert lines.index("meas tran stress_at max_at stress_wave") > lines.index('echo "stress_v = $&stress_v"')
    assert lines[-1] == ".endc"


def test_same_node_pair_is_skipped():
    lines = stress.control_lines([("x.m", "a", "a", "0")])
    assert sum(line.startswith("let stress_pair") for line in lines) == 2


def test_save_line_lists_every_node_once(tmp_path):
    line = stress.save_line(devices(tmp_path))
    assert line.split("\n")[1].split() == ["save", "in", "out", "vdda", "xt.mid"]


def test_port_count_mismatch_fails(tmp_path):
    with pytest.raises(stress.NetlistError):
        devices(tmp_path, NETLIST.replace("x2 VDDA VSS mid out inv", "x2 VDDA mid out inv"))


def test_missing_top_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    with pytest.raises(stress.NetlistError):
        stress.mos_devices(stress.read_subckts([path]), "channel", "xch", {})
