# ============================================================================
# test_comparator_post.py  known answers for the tail headroom
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator_post  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "gmid_tail_known.csv"


def test_table_keeps_one_length_and_bulk_bias():
    assert comparator_post.read_table(TABLE) == [(1.0e-07, 0.050), (1.0e-06, 0.100)]


def test_vdsat_is_linear_in_log_density():
    points = comparator_post.read_table(TABLE)
    assert comparator_post.vdsat_at(points, 1.0e-7) == pytest.approx(0.050)
    assert comparator_post.vdsat_at(points, 10 ** -6.5) == pytest.approx(0.075)
    assert comparator_post.vdsat_at(points, 1.0e-6) == pytest.approx(0.100)


def test_margin_uses_ten_units_of_one_micron():
    points = comparator_post.read_table(TABLE)
    # 3.162 uA over ten 1 um units is 10^-6.5 A/um
    vdsat, margin = comparator_post.tail_margin(0.275, 10 ** 0.5, points)
    assert vdsat == pytest.approx(0.075, abs=1e-6)
    assert margin == pytest.approx(0.200, abs=1e-6)
    # twice the current moves vdsat by log10(2) of the decade's 50 mV
    doubled, _ = comparator_post.tail_margin(0.275, 2 * 10 ** 0.5, points)
    assert doubled - vdsat == pytest.approx(0.05 * 0.30103, abs=1e-6)


def test_density_outside_the_table_fails():
    points = comparator_post.read_table(TABLE)
    with pytest.raises(comparator_post.MeasureError):
        comparator_post.tail_margin(0.3, 20.0, points)
    with pytest.raises(comparator_post.MeasureError):
        comparator_post.tail_margin(0.3, 0.0, points)


def test_figures_missing_twice_or_garbled_fail():
    good = "tail_v = 0.278\npreamp_ua = 7.038\n"
    assert comparator_post.read_figures(good, ["tail_v", "preamp_ua"]) == {"tail_v": 0.278, "preamp_ua": 7.038}
    for text in ("tail_v = 0.278\n", good + "tail_v = 0.3\n", "tail_v = abc\npreamp_ua = 7\n",
                 "tail_v = nan\npreamp_ua = 7\n"):
        with pytest.raises(comparator_post.MeasureError):
            comparator_post.read_figures(text, ["tail_v", "preamp_ua"])


def test_table_missing_or_without_the_sweep_fails(tmp_path):
    with pytest.raises(comparator_post.MeasureError):
        comparator_post.read_table(tmp_path / "none.csv")
    with pytest.raises(comparator_post.MeasureError):
        comparator_post.read_table(TABLE, length_um=4)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("L_um,vsb_v,id_per_w_a_um,vdsat_v\n2,0,x,0.1\n")
    with pytest.raises(comparator_post.MeasureError):
        comparator_post.read_table(garbled)


def test_main_reads_the_run(tmp_path, capsys):
    (tmp_path / "run.log").write_text("decision_ns = 2.9\ntail_v = 0.278\npreamp_ua = 7.038\n")
    assert comparator_post.main(["comparator_post", str(tmp_path), "--corner", "ss_cold"]) == 0
    printed = capsys.readouterr().out
    assert "tail_margin_v = " in printed
    assert comparator_post.main(["comparator_post", str(tmp_path), "--corner", "nocorner"]) == 1
    (tmp_path / "run.log").write_text("decision_ns = 2.9\n")
    assert comparator_post.main(["comparator_post", str(tmp_path), "--corner", "ss_cold"]) == 1
