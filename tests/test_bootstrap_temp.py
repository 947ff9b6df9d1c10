# ============================================================================
# test_bootstrap_temp.py  known answers for the res_xhigh_po temperature copy
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bootstrap_temp", ROOT / "benches" / "bootstrap_temp.py")
temp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(temp)

KIT = """\
.subckt  sky130_fd_pr__res_generic_po r0 r1 sub
.ends sky130_fd_pr__res_generic_po
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rend1 r0 t1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1-bp2)*
+ (sub1) }
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""
PARAMS = ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH\n"
NETLIST = """\
.subckt bootstrap VDDA VSS vin track gboost
* 1.7 MOhm of res_xhigh_po
xrg1   gi   gb1    VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrg2   gb1  gboost VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
.ends bootstrap
"""


def test_sheet_resistance_of_the_high_corner():
    assert temp.sheet_resistance(PARAMS) == pytest.approx(2300.0)


def test_coefficients_at_the_corner_sheet():
    tc1, tc2, tnom = temp.body_coefficients(temp.subckt_block(KIT, temp.KIT_MODEL), 2300.0)
    assert tc1 == pytest.approx(-2.62e-3)
    assert (tc2, tnom) == (pytest.approx(2.7e-6), 25.0)


def test_factor_cold_and_hot():
    assert temp.temperature_factor(-2.62e-3, 2.7e-6, 25.0, -40.0) == pytest.approx(1.18167, abs=1e-4)
    assert temp.temperature_factor(-2.32e-3, 2.7e-6, 25.0, 125.0) == pytest.approx(0.795, abs=1e-4)
    assert temp.temperature_factor(-2.47e-3, 2.7e-6, 25.0, 25.0) == 1.0


def test_scaled_body_and_name():
    text = temp.scaled_subckt(temp.subckt_block(KIT, temp.KIT_MODEL), 1.25)
    assert text.startswith(f".subckt  {temp.SCALED_MODEL} ")
    assert text.rstrip().endswith(f".ends {temp.SCALED_MODEL}")
    assert "r = {1.250000*rbody*(1-bp2)*" in text
    assert "generic" not in text


def test_every_instance_moves_and_comments_stay():
    netlist, count = temp.scaled_bootstrap(NETLIST, "* copy")
    assert count == 2
    assert "sky130_fd_pr__res_xhigh_po " not in netlist
    assert "* 1.7 MOhm of res_xhigh_po" in netlist


def test_missing_subckt_fails():
    with pytest.raises(temp.TempError):
        temp.subckt_block(KIT.replace("xhigh", "high"), temp.KIT_MODEL)


def test_netlist_without_the_resistor_fails():
    with pytest.raises(temp.TempError):
        temp.scaled_bootstrap(NETLIST.replace("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po"), "")


def test_unknown_name_in_expression_fails():
    with pytest.raises(temp.TempError):
        temp.arithmetic("2000+corner*300", {"corner_factor": 1.0})


def test_kit_files_give_the_recorded_factors(tmp_path):
    for corner, factor in (("ss_cold", 1.1817), ("ff_hot", 0.7950)):
        assert temp.main([corner, str(tmp_path / corner)]) == 0
        text = (tmp_path / corner / "bootstrap.spice").read_text()
        written = float(text.split("resbody r = {")[1].split("*rbody*")[0])
        assert written == pytest.approx(factor, abs=1e-4)
