# ============================================================================
# test_matching.py  known answers for centroids and capacitance balance
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import matching  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po"


def ext(devices):
    """A flat .ext text with 5 nm units; devices are (model, x_um, y_um, gate, source, drain)."""
    lines = ["tech sky130A", "scale 1000 1 500000"]
    for model, x, y, *nets in devices:
        units = round(x / 0.005), round(y / 0.005)
        terminals = " ".join(f'"{net}" 100 0' for net in nets)
        kind = "rsubckt" if model == RES else "msubckt"
        lines.append(f'device {kind} {model} {units[0]} {units[1]} {units[0] + 1} {units[1] + 1} l=200 w=1000 '
                     f'"VSS" {terminals}')
    return "\n".join(lines) + "\n"


def row(pattern, pitch=1.0, y=0.0):
    """One finger a letter, A on inp and B on inn, D a dummy with its gate on VSS."""
    gates = {"A": "inp", "B": "inn", "D": "VSS"}
    return [(NFET, index * pitch, y, gates[letter], "tail", "d" + letter) for index, letter in enumerate(pattern)]


# ---------------------------------------------------------------- centroids
def test_common_centroid_row_has_no_distance():
    devices = matching.parse_ext(ext(row("DABBABAABD")))
    distance, count = matching.centroid_distance(devices, NFET, "inp", "inn", "gate")
    assert count == 4
    assert distance == pytest.approx(0.0, abs=1e-9)


def test_split_row_is_four_pitches_apart_in_both_orders():
    devices = matching.parse_ext(ext(row("DAAAABBBBD", pitch=0.5)))
    assert matching.centroid_distance(devices, NFET, "inp", "inn", "gate")[0] == pytest.approx(2.0, abs=1e-6)
    assert matching.centroid_distance(devices, NFET, "inn", "inp", "gate")[0] == pytest.approx(2.0, abs=1e-6)


def test_distance_is_in_microns_on_both_axes():
    devices = matching.parse_ext(ext([(NFET, 0.0, 0.0, "inp", "s", "d"), (NFET, 3.0, 4.0, "inn", "s", "d")]))
    assert matching.centroid_distance(devices, NFET, "inp", "inn", "gate")[0] == pytest.approx(5.0, abs=1e-6)


def test_terminal_picks_by_source_or_drain():
    devices = matching.parse_ext(ext([(NFET, 0.0, 0.0, "VDDA", "dn", "outn"), (NFET, 1.0, 0.0, "VDDA", "outp", "dp"),
                                      (NFET, 2.0, 0.0, "VDDA", "dp", "outp"), (NFET, 3.0, 0.0, "VDDA", "outn", "dn")]))
    # centres sit half a gate length (l = 1 um) right of Magic's corner
    assert [device["x"] for device in matching.side(devices, NFET, "dn", "terminal")] == pytest.approx([0.5, 3.5])
    assert matching.side(devices, NFET, "VDDA", "terminal") == []
    assert matching.centroid_distance(devices, NFET, "dn", "dp", "terminal")[0] == pytest.approx(0.0, abs=1e-6)


def test_mirrored_pair_reads_zero_about_its_axis_and_its_offset_otherwise():
    # gates of 1 um from -2 to -1 um and from 1 to 2 um: mirror images about x = 0
    devices = matching.parse_ext(ext([(NFET, -2.0, 0.0, "inp", "t", "dp"), (NFET, 1.0, 0.0, "inn", "t", "dn")]))
    assert matching.centroid_distance(devices, NFET, "inp", "inn", "gate")[0] == pytest.approx(3.0, abs=1e-6)
    assert matching.centroid_distance(devices, NFET, "inp", "inn", "gate", axis=0.0)[0] == pytest.approx(0.0, abs=1e-6)
    assert matching.centroid_distance(devices, NFET, "inn", "inp", "gate", axis=0.0)[0] == pytest.approx(0.0, abs=1e-6)
    shifted = matching.parse_ext(ext([(NFET, -2.0, 0.0, "inp", "t", "dp"), (NFET, 1.5, 0.4, "inn", "t", "dn")]))
    assert matching.centroid_distance(shifted, NFET, "inp", "inn", "gate", axis=0.0)[0] == pytest.approx(
        (0.5 ** 2 + 0.4 ** 2) ** 0.5, abs=1e-6)
    assert matching.parse_group("input:m:inp:inn:gate:mirror")[5] == "mirror"
    assert matching.parse_group("input:m:inp:inn:gate")[5] == "centroid"
    with pytest.raises(matching.MeasureError):
        matching.parse_group("input:m:inp:inn:gate:sideways")


def test_resistor_chain_follows_its_joint_and_stops_at_the_rail():
    devices = matching.parse_ext(ext([
        (RES, 0.0, 0.0, "VDDA", "joint_n"), (RES, 2.0, 0.0, "joint_n", "outn"),
        (RES, 1.0, 0.0, "VDDA", "joint_p"), (RES, 3.0, 0.0, "joint_p", "outp"),
        (RES, 4.0, 0.0, "VDDA", "VDDA"),
    ]))
    assert len(matching.side(devices, RES, "outn", "chain")) == 2
    distance, count = matching.centroid_distance(devices, RES, "outn", "outp", "chain")
    assert count == 2 and distance == pytest.approx(1.0, abs=1e-6)


def test_missing_or_unequal_sides_fail():
    devices = matching.parse_ext(ext(row("DAABD")))
    with pytest.raises(matching.MeasureError):
        matching.centroid_distance(devices, NFET, "inp", "nowhere", "gate")
    with pytest.raises(matching.MeasureError):
        matching.centroid_distance(devices, NFET, "inp", "inn", "gate")


def test_garbled_ext_fails():
    for text in ("", "scale 1000 1 500000\n", 'device msubckt m 1 2 3 4 "VSS" "g" 1 0\n',
                 'scale 1000 1 500000\ndevice msubckt m x 2 3 4 "VSS" "g" 1 0 "s" 1 0\n'):
        with pytest.raises(matching.MeasureError):
            matching.parse_ext(text)


# ---------------------------------------------------------------- balance
NETLIST = """* extracted
.subckt preamp VDDA VSS outp outn
Cw0 outp VSS 10f
Cw1 outn VSS 9f
Cw2 outp outn 5f
Cw3 outn VDDA 1.0e-15
.ends
.subckt latch VDDA VSS out
Cw0 out VSS 2f
.ends
"""


def test_balance_leaves_out_the_shared_capacitor_and_picks_no_order():
    totals, between = matching.net_capacitance(NETLIST, "preamp")
    share, one, other = matching.imbalance(totals, between, "outp", "outn")
    assert one == pytest.approx(10.0) and other == pytest.approx(10.0)
    assert share == pytest.approx(0.0)
    totals, between = matching.net_capacitance(NETLIST.replace("Cw3 outn VDDA 1.0e-15", "Cw3 outn VDDA 3f"), "preamp")
    assert matching.imbalance(totals, between, "outp", "outn")[0] == pytest.approx(100 * 2 / 11)
    assert matching.imbalance(totals, between, "outn", "outp")[0] == pytest.approx(100 * 2 / 11)


def test_balance_reads_only_its_own_subcircuit():
    totals, _ = matching.net_capacitance(NETLIST, "latch")
    assert totals == {"out": pytest.approx(2e-15), "VSS": pytest.approx(2e-15)}


def test_balance_missing_cell_net_or_garbled_value_fails():
    with pytest.raises(matching.MeasureError):
        matching.net_capacitance(NETLIST, "nothing")
    totals, between = matching.net_capacitance(NETLIST, "preamp")
    with pytest.raises(matching.MeasureError):
        matching.imbalance(totals, between, "outp", "dn")
    with pytest.raises(matching.MeasureError):
        matching.net_capacitance(NETLIST.replace("10f", "tenf"), "preamp")


def test_bench_without_layout_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert matching.main(["matching", "--gds", str(tmp_path / "none.gds"), "--cell", "preamp",
                          "--group", f"input:{NFET}:inp:inn:gate", "--pair", "out:outp:outn",
                          "--netlist", str(netlist), "--folder", str(tmp_path)]) == 1
    assert matching.main(["matching", "--gds", str(tmp_path / "none.gds"), "--cell", "preamp",
                          "--netlist", str(netlist), "--folder", str(tmp_path)]) == 1
