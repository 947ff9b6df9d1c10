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


# ---------------------------------------------------------------- first code and vcm
@pytest.mark.parametrize("bad_first", [True, False])
def test_first_excess_in_both_orders(tmp_path, bad_first):
    rntc = 10000.0
    good = ideal(rntc)
    codes = [(good + 2, False), (good, False), (good, False)]
    if not bad_first:
        codes = [(good, False), (good + 2, False), (good, False)]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", codes, rntc)))
    if bad_first:
        # x = 512 exactly: errors 2.5 then 0.5
        assert result["first_excess_lsb"] == pytest.approx(2.0, abs=1e-9)
    else:
        assert result["first_excess_lsb"] == 0.0


def test_first_excess_needs_two_codes():
    with pytest.raises(post.MeasureError):
        post.first_excess([0.3])


def write_nodes(path, slope_v_per_s, final, sample_at, step=1e-9, stop=4e-6, garble=None):
    """vcm ramps at a known slope until the sample and rests at final from 3 us on."""
    time = np.arange(0.0, stop, step)
    vcm = np.where(time < 3e-6, final - slope_v_per_s * (3e-6 - time), final)
    top_samp = np.where((time > 0.1e-6) & (time < sample_at), VDD, 0.0)
    lines = [" ".join(post.NODE_COLUMNS)]
    lines += [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(time, vcm, top_samp)]
    if garble is not None:
        lines = garble(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_vcm_at_first_sample_known_answer(tmp_path):
    # 0.3 mV/ns rising, sampled 1 us before it stops: 300 mV low
    nodes = post.read_wave(write_nodes(tmp_path / "n.txt", 0.3e6, 0.9, 2e-6), post.NODE_COLUMNS)
    distance, slope = post.vcm_at_first_sample(nodes, release=0.05e-6)
    assert distance == pytest.approx(-300.0, abs=0.5)
    assert slope == pytest.approx(300.0, rel=1e-3)
    falling = post.read_wave(write_nodes(tmp_path / "f.txt", -0.05e6, 0.9, 2.5e-6), post.NODE_COLUMNS)
    distance, slope = post.vcm_at_first_sample(falling, release=0.05e-6)
    assert distance == pytest.approx(25.0, abs=0.5)
    assert slope == pytest.approx(-50.0, rel=1e-3)


def test_vcm_needs_a_sample_after_release(tmp_path):
    nodes = post.read_wave(write_nodes(tmp_path / "n.txt", 0.3e6, 0.9, 2e-6), post.NODE_COLUMNS)
    with pytest.raises(post.MeasureError):
        post.vcm_at_first_sample(nodes, release=2.5e-6)


def test_vcm_file_missing_column_fails(tmp_path):
    path = write_nodes(tmp_path / "n.txt", 0.3e6, 0.9, 2e-6,
                       garble=lambda lines: [lines[0].replace("xch.vcm", "xch.other")] + lines[1:])
    with pytest.raises(post.MeasureError):
        post.read_wave(path, post.NODE_COLUMNS)


def test_last_release_counts_from_the_second_wake(tmp_path):
    rntc = 10000.0
    good = ideal(rntc)
    path = write_wave(tmp_path / "w.txt", [(good + 5, False), (good, False), (good, False)], rntc)
    wave = post.read_wave(path)
    # a second release just before the second code leaves the bad one out
    second = FIRST_VALID + 2e-6 - 0.5e-6
    wave["pd"] = np.where(wave["time"] < RELEASE, VDD,
                          np.where(wave["time"] < second - 0.1e-6, 0.0, np.where(wave["time"] < second, VDD, 0.0)))
    with pytest.raises(post.MeasureError):
        post.evaluate(wave)
    result = post.evaluate(wave, last_release=True)
    assert result["error_lsb"] <= 0.5
    assert result["first_excess_lsb"] == 0.0


def test_rntc_is_read_at_each_code(tmp_path):
    # the sensor moves from 50 to 89 percent between the two codes
    first, second = 10000.0, 80910.0
    path = write_wave(tmp_path / "w.txt", [(ideal(first), False), (ideal(second), False)], first)
    wave = post.read_wave(path)
    wave["rn_probe"] = np.where(wave["time"] < FIRST_VALID + 1e-6, first, second)
    assert post.evaluate(wave)["error_lsb"] <= 0.5
    wave["rn_probe"] = np.full_like(wave["time"], first)
    assert post.evaluate(wave)["error_lsb"] > 300
