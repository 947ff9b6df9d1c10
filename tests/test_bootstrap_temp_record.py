# ============================================================================
# test_bootstrap_temp_record.py  the crossings section of the resistor runs
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("record", ROOT / "benches" / "bootstrap_temp_record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

CASES = {"poweron": ["ss_cold"], "channel": ["ss_cold_rntc_526.3", "ss_cold_rntc_80910.0"],
         "wake_far": ["ss_cold_far_5.0"], "powerdown": ["ss_cold_entry_0.0_rntc_80910.0"]}


def make_runs(root, scaled_gboost=60.0, drop=None, extra_case=False):
    root.mkdir(parents=True, exist_ok=True)
    for corner in record.CORNERS:
        (root / f"{corner}.factor").write_text(f"{corner}: body x 1.1817 on 3 sections\n")
        for bench, figures in record.BENCHES.items():
            for netlist in record.NETLISTS:
                cases = [case.replace("ss_cold", corner) for case in CASES[bench]]
                if extra_case and netlist == "scaled":
                    cases.append(f"{corner}_rntc_10000.0")
                for case in cases:
                    folder = root / f"{bench}_{corner}_{netlist}" / "spec" / bench / case
                    folder.mkdir(parents=True, exist_ok=True)
                    lines = []
                    for name in figures:
                        if name == drop:
                            continue
                        value = scaled_gboost if (name == "gboost_ns" and netlist == "scaled") else 1.5
                        lines.append(f"{name} = {value}")
                    lines.append("* worst device pair xch.xdrv.xs1.xmdn:gd at 5.7513e-06 s")
                    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return root


def test_table_carries_both_netlists(tmp_path):
    text = record.section("abc1234", make_runs(tmp_path))
    assert "| poweron | ff_hot | gboost_ns | 1.5 | 60 |  |" in text
    assert "| channel | ss_cold_rntc_80910.0 | stress_v | 1.5 | 1.5 | xch.xdrv.xs1.xmdn:gd at 5.751 us |" in text
    assert "on commit abc1234" in text
    assert text.count("body x 1.1817") == 2


def test_section_replaces_only_itself(tmp_path):
    runs = make_runs(tmp_path / "runs")
    doc = tmp_path / "crossings.md"
    doc.write_text("# Crossing runs\n\n| Row |\n|---|\n\n" + record.HEADING + "\n\nstale figures\n")
    assert record.main(["record", str(doc), "abc1234", str(runs)]) == 0
    text = doc.read_text()
    assert text.startswith("# Crossing runs\n\n| Row |")
    assert text.count(record.HEADING) == 1
    assert "stale figures" not in text


def test_missing_figure_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.section("abc1234", make_runs(tmp_path, drop="gboost_ns"))


def test_different_cases_fail(tmp_path):
    with pytest.raises(record.RecordError):
        record.section("abc1234", make_runs(tmp_path, extra_case=True))


def test_missing_factor_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "ff_hot.factor").unlink()
    with pytest.raises(record.RecordError):
        record.section("abc1234", runs)
    assert record.main(["record", str(tmp_path / "doc.md"), "abc1234", str(runs)]) == 1
