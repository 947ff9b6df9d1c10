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
STEP_V = 1.5e-3
HOLD_V = 0.9
CYCLE = 125e-9


def valid_edge(index):
    return FIRST_VALID + 2e-6 * index


def write_nodes(path, conversions, step_v=STEP_V, kick_v=5e-3, vcm=None, dt=1e-9, garble=None):
    """Nodes of write_wave's conversions: ten decisions before each valid edge.

    conversions holds (code, x, shifted). During trial j the top plate sits
    step_v (T_j - x) above hold, less alpha in a shifted one, and the latch
    adds kick_v while cmp_clk is high. top_samp falls 11 cycles before each
    valid edge, as the sampling instant does.
    """
    stop = valid_edge(len(conversions)) + 0.2e-6
    time = np.arange(0.0, stop, dt)
    cmp_clk = np.zeros_like(time)
    top_samp = np.zeros_like(time)
    residue = np.zeros_like(time)
    for index, (code, x, shifted) in enumerate(conversions):
        edge = valid_edge(index)
        opened = valid_edge(index - 1) + CYCLE / 2 if index else 0.1e-6
        top_samp[(time > opened) & (time < edge - 11 * CYCLE)] = VDD
        for trial, level in enumerate(post.trial_codes(code)):
            decision = edge - CYCLE / 2 - CYCLE * (post.TRIALS - 1 - trial)
            during = (time >= decision - CYCLE / 2) & (time < decision + CYCLE / 2)
            residue[during] = step_v * (level - x - (61 if shifted else 0))
            latch = (time >= decision) & (time < decision + CYCLE / 2)
            cmp_clk[latch] = VDD
            residue[latch] += kick_v
    hold = np.full_like(time, HOLD_V)
    vcm_wave = vcm(time) if vcm is not None else hold
    columns = {"time": time, "xch.vcm": vcm_wave, "xch.top_samp": top_samp,
               "xch.top": hold + residue, "xch.hold": hold, "xch.cmp_clk": cmp_clk}
    lines = [" ".join(post.NODE_COLUMNS)]
    lines += [" ".join(f"{columns[name][row]:.9e}" for name in post.NODE_COLUMNS) for row in range(len(time))]
    if garble is not None:
        lines = garble(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def first_figures(tmp_path, conversions, rntc=10000.0, **options):
    codes = [(code, shifted) for code, _, shifted in conversions]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", codes, rntc)))
    nodes = post.read_wave(write_nodes(tmp_path / "n.txt", conversions, **options), post.NODE_COLUMNS)
    return post.evaluate_first(result, nodes)


def test_trial_codes_known_answer():
    assert post.trial_codes(641) == [512, 768, 640, 704, 672, 656, 648, 644, 642, 641]
    assert post.trial_codes(0) == [512, 256, 128, 64, 32, 16, 8, 4, 2, 1]


def test_input_estimate_known_answer():
    code, x = 640, 640.3
    residues = [STEP_V * (level - x) for level in post.trial_codes(code)]
    value, step = post.input_estimate(code, residues)
    assert value == pytest.approx(x, abs=1e-9)
    assert step == pytest.approx(STEP_V, rel=1e-9)


def test_step_comes_from_the_run():
    # the same input read at twice the step: same estimate, twice the step
    code, x = 641, 641.8
    single = post.input_estimate(code, [STEP_V * (level - x) for level in post.trial_codes(code)])
    double = post.input_estimate(code, [2 * STEP_V * (level - x) for level in post.trial_codes(code)])
    assert double[0] == pytest.approx(single[0], abs=1e-9)
    assert double[1] == pytest.approx(2 * single[1], rel=1e-9)
    # the last residue alone at twice its size moves the estimate by about 0.8 LSB
    residues = [STEP_V * (level - x) for level in post.trial_codes(code)]
    residues[-1] *= 2
    assert post.input_estimate(code, residues)[0] - x > 0.6


def test_swapped_top_and_hold_fail():
    code, x = 512, 512.6
    residues = [-STEP_V * (level - x) for level in post.trial_codes(code)]
    with pytest.raises(post.MeasureError):
        post.input_estimate(code, residues)


def test_input_estimate_needs_ten_finite_residues():
    residues = [STEP_V * (level - 100.5) for level in post.trial_codes(100)]
    with pytest.raises(post.MeasureError):
        post.input_estimate(100, residues[1:])
    residues[-1] = float("nan")
    with pytest.raises(post.MeasureError):
        post.input_estimate(100, residues)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_excess_known_answer_from_waveforms(tmp_path, sign):
    # 0.3 LSB apart within one code, which the codes alone cannot show
    x = 512.4
    first = x + sign * 0.3
    figures = first_figures(tmp_path, [(512, first, False), (512, x, True), (512, x, False)])
    assert figures["first_excess_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["estimates"][0][0] == pytest.approx(first, abs=1e-3)
    assert figures["estimates"][1][0] == pytest.approx(x + 61, abs=1e-3)
    assert figures["estimates"][0][1] == pytest.approx(STEP_V, rel=1e-3)


def test_residue_is_read_before_the_decision(tmp_path):
    # a latch kick of 20 LSB while cmp_clk is high must not enter the estimate
    conversions = [(300, 300.25, False), (361, 300.5, True), (300, 300.75, False)]
    figures = first_figures(tmp_path, conversions, kick_v=20 * STEP_V)
    assert figures["first_excess_lsb"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("worst_last", [True, False])
def test_first_excess_worst_later_plain_in_both_orders(worst_last):
    later = [100.1, 99.8] if worst_last else [99.8, 100.1]
    inputs = [100.2, 161.0, later[0], 161.1, later[1]]
    shifted = [False, True, False, True, False]
    assert post.first_excess(inputs, shifted, [1.0] * 5) == pytest.approx(0.4, abs=1e-12)


def test_first_excess_compares_plain_with_plain():
    # the shifted code's estimate sits 61 above and must be left out
    assert post.first_excess([100.2, 161.2, 100.0], [False, True, False], [1.0] * 3) == pytest.approx(0.2)
    with pytest.raises(post.MeasureError):
        post.first_excess([100.2, 161.2], [False, True], [1.0] * 2)
    with pytest.raises(post.MeasureError):
        post.first_excess([161.2, 100.2, 161.0], [True, False, True], [1.0] * 3)


def test_first_excess_needs_the_same_input():
    with pytest.raises(post.MeasureError):
        post.first_excess([100.2, 161.2, 100.0], [False, True, False], [10000.0, 10000.0, 80910.0])


def test_first_excess_needs_two_codes():
    with pytest.raises(post.MeasureError):
        post.first_excess([0.3], [False], [1.0])


def test_missing_decision_fails(tmp_path):
    conversions = [(512, 512.5, False), (573, 512.5, True), (512, 512.5, False)]
    codes = [(code, shifted) for code, _, shifted in conversions]
    result = post.evaluate(post.read_wave(write_wave(tmp_path / "w.txt", codes)))
    nodes = post.read_wave(write_nodes(tmp_path / "n.txt", conversions), post.NODE_COLUMNS)
    second = (nodes["time"] > valid_edge(1) - 0.25e-6) & (nodes["time"] < valid_edge(1) - 0.1e-6)
    nodes["xch.cmp_clk"][second] = 0.0
    with pytest.raises(post.MeasureError):
        post.evaluate_first(result, nodes)


def test_nodes_file_without_hold_fails(tmp_path):
    path = write_nodes(tmp_path / "n.txt", [(512, 512.5, False), (512, 512.5, False)],
                       garble=lambda lines: [lines[0].replace("xch.hold", "xch.other")] + lines[1:])
    with pytest.raises(post.MeasureError):
        post.read_wave(path, post.NODE_COLUMNS)
    write_wave(tmp_path / "channel_wave.txt", [(512, False), (512, False)])
    (tmp_path / "channel_nodes.txt").write_text(path.read_text())
    assert post.main(["channel_post", str(tmp_path)]) == 1


def test_main_prints_the_unquantised_excess(tmp_path, capsys):
    conversions = [(512, 512.9, False), (573, 512.6, True), (512, 512.6, False)]
    write_wave(tmp_path / "channel_wave.txt", [(code, shifted) for code, _, shifted in conversions])
    write_nodes(tmp_path / "channel_nodes.txt", conversions)
    assert post.main(["channel_post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["first_excess_lsb"]) == pytest.approx(0.3, abs=2e-3)


def vcm_ramp(slope_v_per_s, final, settle=4e-6):
    return lambda time: np.where(time < settle, final - slope_v_per_s * (settle - time), final)


def vcm_nodes(tmp_path, slope_v_per_s, final, settle=4e-6):
    conversions = [(512, 512.5, False), (573, 512.5, True), (512, 512.5, False)]
    path = write_nodes(tmp_path / "n.txt", conversions, vcm=vcm_ramp(slope_v_per_s, final, settle))
    return post.read_wave(path, post.NODE_COLUMNS)


def test_vcm_at_first_sample_known_answer(tmp_path):
    # first sample at 1.625 us: rising 0.1 mV/ns until 4 us, so 237.5 mV low
    first = valid_edge(0) - 11 * CYCLE
    distance, slope = post.vcm_at_first_sample(vcm_nodes(tmp_path, 0.1e6, 0.9), release=RELEASE)
    assert distance == pytest.approx(-0.1e6 * (4e-6 - first) * 1e3, abs=0.1)
    assert slope == pytest.approx(100.0, rel=1e-3)
    distance, slope = post.vcm_at_first_sample(vcm_nodes(tmp_path, -0.02e6, 0.9), release=RELEASE)
    assert distance == pytest.approx(0.02e6 * (4e-6 - first) * 1e3, abs=0.1)
    assert slope == pytest.approx(-20.0, rel=1e-3)


def test_vcm_is_taken_against_the_last_sample(tmp_path):
    # still moving at the last sample: the distance counts only up to it
    last = valid_edge(2) - 11 * CYCLE
    first = valid_edge(0) - 11 * CYCLE
    distance, _ = post.vcm_at_first_sample(vcm_nodes(tmp_path, 0.01e6, 0.9, settle=8e-6), release=RELEASE)
    assert distance == pytest.approx(-0.01e6 * (last - first) * 1e3, abs=0.05)


def test_vcm_needs_two_samples_after_release(tmp_path):
    nodes = vcm_nodes(tmp_path, 0.1e6, 0.9)
    with pytest.raises(post.MeasureError):
        post.vcm_at_first_sample(nodes, release=valid_edge(1))


def test_vcm_file_missing_column_fails(tmp_path):
    path = write_nodes(tmp_path / "n.txt", [(512, 512.5, False), (512, 512.5, False)],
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


def test_rntc_is_read_at_each_code(tmp_path):
    # the sensor moves from 50 to 89 percent between the two codes
    first, second = 10000.0, 80910.0
    path = write_wave(tmp_path / "w.txt", [(ideal(first), False), (ideal(second), False)], first)
    wave = post.read_wave(path)
    wave["rn_probe"] = np.where(wave["time"] < FIRST_VALID + 1e-6, first, second)
    assert post.evaluate(wave)["error_lsb"] <= 0.5
    wave["rn_probe"] = np.full_like(wave["time"], first)
    assert post.evaluate(wave)["error_lsb"] > 300
