# ============================================================================
# test_offset_record.py  statistics of the offset samples
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import offset_record  # noqa: E402


def write_samples(folder, values, garble=None):
    for index, value in enumerate(values, start=1):
        log = folder / "spec" / "offset" / f"tt_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True)
        text = f"some line\noffset_mv = {value}\n"
        if garble and index == 2:
            text = garble(text)
        log.write_text(text)
    return folder


def test_known_mean_and_sigma(tmp_path):
    values = [1.0, -1.0, 3.0, -3.0]
    figures = offset_record.statistics(offset_record.read_samples(write_samples(tmp_path, values), 4))
    assert figures["mean"] == pytest.approx(0.0)
    assert figures["sigma"] == pytest.approx(np.sqrt(20 / 3))
    assert figures["high"] == pytest.approx(3 * np.sqrt(20 / 3))
    assert figures["least"] == -3.0 and figures["greatest"] == 3.0


def test_offset_shifts_the_mean_not_sigma(tmp_path):
    values = [2.5, 0.5, 4.5, -1.5]
    figures = offset_record.statistics(offset_record.read_samples(write_samples(tmp_path, values), 4))
    assert figures["mean"] == pytest.approx(1.5)
    assert figures["sigma"] == pytest.approx(np.sqrt(20 / 3))


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(offset_record.RecordError):
        offset_record.read_samples(tmp_path, 4)


def test_garbled_or_repeated_figure_fails(tmp_path):
    write_samples(tmp_path / "a", [1.0, 2.0, 3.0], garble=lambda text: text.replace("2.0", "2.x"))
    with pytest.raises(offset_record.RecordError):
        offset_record.read_samples(tmp_path / "a", 3)
    write_samples(tmp_path / "b", [1.0, 2.0, 3.0], garble=lambda text: text + "offset_mv = 2.0\n")
    with pytest.raises(offset_record.RecordError):
        offset_record.read_samples(tmp_path / "b", 3)
