# ============================================================================
# test_channel_post.py  known answers for the channel bench measurement
# ============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("channel_post", ROOT / "benches" / "channel_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
RELEASE = 0.25e-6
FIRST_VALID = RELEASE + 2.75e-6


def write_wave(path, codes, rntc=10000.0, step=5e-9, pd_edges=1, garble=None):
    """A wrdata file: one valid pulse of 125 ns for each (code, shifted), 2 us apart."""
    stop = FIRST_VALID + 2e-6 * len(codes) + 0.2e-6
    time = np.arange(0.0, stop, step)
    columns = {name: np.zeros_like(time) for name in post.COLUMNS[1:]}
    columns["pd"] = np.where(time < RELEASE, VDD, 0.0) if pd_edges == 1 else np.full_like(time, VDD)
    columns["rn_probe"][:] = rntc
    columns["vdda"][:] = VDD
    for index, (code, shifted) in enumerate(codes):
        start = FIRST_VALID + 2e-6 * index
        window = (time >= start) & (time < start + 2e-6)
        pulse = (time >= start) & (time < start + 125e-9)
        columns["valid"][pulse] = VDD
        columns["shifted"][window] = VDD if shifted else 0.0
        for bit in range(10):
            columns[f"d{bit}"][window] = VDD if (code >> bit) & 1 else 0.0
    names = post.COLUMNS
    lines = [" ".join(names)]
    for row in range(len(time)):
        lines.append(" ".join(f"{time[row]:.6e}" if name == "time" else f"{columns[name][row]:.6e}"
                              for name in names))
    if garble is not None:
        lines = garble(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal(rntc, shifted=False):
    x = 1024 * rntc / (rntc + 10000)
    return int(np.floor(x + (61 if shifted else 0)))


def test_ideal_codes_within_half_lsb(tmp_path):
    rntc = 27040.0
    codes = [(ideal(rntc), False), (ideal(rntc, True), True), (ideal(rntc), False)]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", codes, rntc)))
    assert result["error_lsb"] <= 0.5
    assert [code for _, code, _ in result["codes"]] == [code for code, _ in codes]
    assert result["wake_us"] == pytest.approx(2.75, abs=0.01)


@pytest.mark.parametrize("bad_first", [True, False])
def test_code_off_by_two_in_both_orders(tmp_path, bad_first):
    rntc = 10000.0
    good = ideal(rntc)
    codes = [(good + 2, False), (good, False)] if bad_first else [(good, False), (good + 2, False)]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", codes, rntc)))
    assert 1.5 <= result["error_lsb"] <= 2.5


def test_shift_is_counted_on_shifted_codes_only(tmp_path):
    rntc = 3699.0
    swapped = [(ideal(rntc, True), False), (ideal(rntc), True)]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", swapped, rntc)))
    assert result["error_lsb"] > 60


def test_unit_of_x_is_the_divider_ratio(tmp_path):
    # 512 at mid-scale; a reading of 1024 x VREF-scaled ratio or half of it fails
    codes = [(512, False), (512, False)]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", codes, 10000.0)))
    assert result["error_lsb"] <= 0.5
    doubled = post.evaluate(post.read_wave(write_wave(tmp_path / "d.txt", [(256, False), (256, False)], 10000.0)))
    assert doubled["error_lsb"] > 200


def test_wake_waits_for_a_settled_code(tmp_path):
    rntc = 80910.0
    good = ideal(rntc)
    codes = [(good - 5, False), (good, False), (good, False)]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", codes, rntc)))
    assert result["wake_us"] == pytest.approx(4.75, abs=0.01)
    assert result["error_lsb"] >= 4.5


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_wave(tmp_path / "none.txt")
    assert post.main(["channel_post", str(tmp_path)]) == 1


def test_truncated_record_fails(tmp_path):
    codes = [(512, False), (512, True)]
    path = write_wave(tmp_path / "w.txt", codes, garble=lambda lines: lines[: len(lines) // 2])
    with pytest.raises(post.MeasureError):
        post.evaluate(post.read_wave(path))


def test_garbled_line_fails(tmp_path):
    def garble(lines):
        lines[10] = lines[10].replace("e", "x", 1)
        return lines
    path = write_wave(tmp_path / "w.txt", [(512, False), (512, False)], garble=garble)
    with pytest.raises(post.MeasureError):
        post.read_wave(path)


def test_undecided_bit_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", [(512, False), (512, False)])
    wave = post.read_wave(path)
    wave["d3"] = np.full_like(wave["d3"], VDD / 2)
    with pytest.raises(post.MeasureError):
        post.evaluate(wave)


def test_no_release_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", [(512, False), (512, False)], pd_edges=0)
    with pytest.raises(post.MeasureError):
        post.evaluate(post.read_wave(path))
