# ============================================================================
# test_alpha_record.py  reading of the known-answer shift runs
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import alpha_record  # noqa: E402

ALPHAS = {"5.0": 61.0011, "27.0": 60.9961, "50.0": 60.9998, "73.0": 60.9943, "89.0": 60.9930}


def write_run(folder, corner, alphas=ALPHAS, mean=60.9969, spread=0.0081, garble=None):
    log = folder / "spec" / "shift" / corner / "command.log"
    log.parent.mkdir(parents=True)
    lines = [f"* alpha at {float(level):4.1f} percent: {value:.4f} LSB" for level, value in alphas.items()]
    lines += [f"alpha_mean_lsb = {mean:.4f}", f"alpha_pp_lsb = {spread:.4f}"]
    if garble:
        lines = garble(lines)
    log.write_text("\n".join(lines) + "\n")
    return log


def test_known_run_is_read(tmp_path):
    levels, figures = alpha_record.read_run(write_run(tmp_path, "tt"))
    assert levels["5.0"] == pytest.approx(61.0011)
    assert levels["89.0"] == pytest.approx(60.9930)
    assert figures["alpha_pp_lsb"] == pytest.approx(0.0081)


def test_table_keeps_corner_order(tmp_path):
    write_run(tmp_path, "ff_hot", mean=62.0)
    write_run(tmp_path, "tt", mean=61.0)
    text = alpha_record.table(alpha_record.rows("62 units", tmp_path))
    assert text.index("| tt |") < text.index("| ff_hot |")
    assert "| 62 units | ff_hot |" in text and "62.0000" in text


def test_missing_level_or_figure_fails(tmp_path):
    log = write_run(tmp_path, "tt", garble=lambda lines: [line for line in lines if "27.0" not in line])
    with pytest.raises(alpha_record.RecordError):
        alpha_record.read_run(log)
    other = write_run(tmp_path / "b", "tt", garble=lambda lines: lines[:-1])
    with pytest.raises(alpha_record.RecordError):
        alpha_record.read_run(other)


def test_empty_folder_and_bad_arguments_fail(tmp_path):
    with pytest.raises(alpha_record.RecordError):
        alpha_record.rows("61 units", tmp_path)
    assert alpha_record.main(["alpha_record", str(tmp_path / "out.md"), "abc", f"x={tmp_path}"]) == 1
    assert alpha_record.main(["alpha_record", str(tmp_path / "out.md")]) == 2
