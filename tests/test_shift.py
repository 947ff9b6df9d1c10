# ============================================================================
# test_shift.py  known answers for the alpha measurement
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import shift  # noqa: E402

LSB_V = 1.55e-3


def reads(alpha, step_lsb=61.0, offset=0.08):
    """Top-minus-hold readings: plain and shifted at R, and the step to R - 61."""
    return {
        "plain": offset,
        "shifted": offset - alpha * LSB_V,
        "step": offset - step_lsb * LSB_V,
    }


def unit_weights(unit=5.4e-15, shift_units=61):
    weights = {f"bot{bit}": (2 ** bit) * unit for bit in range(10)}
    weights["botd"] = unit
    weights["bots"] = shift_units * unit
    return weights


def test_sar_trials_known_codes():
    assert shift.sar_trials(300.4) == ([512, 256, 384, 320, 288, 304, 296, 300, 302, 301], 300)
    assert shift.sar_trials(0.2)[1] == 0
    assert shift.sar_trials(1023.9)[1] == 1023
    assert shift.sar_trials(511.99)[1] == 511


def test_alpha_known_answer():
    assert shift.alpha_lsb(reads(61.0), 61.0) == pytest.approx(61.0, abs=1e-9)
    assert shift.alpha_lsb(reads(62.0), 61.0) == pytest.approx(62.0, abs=1e-9)
    assert shift.alpha_lsb(reads(60.5), 61.0) == pytest.approx(60.5, abs=1e-9)


def test_alpha_catches_a_factor_of_two():
    # a step that moved twice the charge halves the reading
    assert shift.alpha_lsb(reads(61.0, step_lsb=122.0), 61.0) == pytest.approx(30.5, abs=1e-9)
    assert shift.alpha_lsb(reads(122.0), 61.0) == pytest.approx(122.0, abs=1e-9)


def test_alpha_sign_follows_the_shift_plate():
    swapped = reads(61.0)
    swapped["plain"], swapped["shifted"] = swapped["shifted"], swapped["plain"]
    swapped["step"] = swapped["plain"] - 61.0 * LSB_V
    assert shift.alpha_lsb(swapped, 61.0) == pytest.approx(-61.0, abs=1e-9)


def test_negative_step_fails():
    bad = reads(61.0)
    bad["step"] = bad["plain"] + 61.0 * LSB_V
    with pytest.raises(shift.BenchError):
        shift.alpha_lsb(bad, 61.0)
    flat = reads(61.0)
    flat["step"] = flat["plain"]
    with pytest.raises(shift.BenchError):
        shift.alpha_lsb(flat, 61.0)


@pytest.mark.parametrize("high", [112, 337, 573, 808, 972])
def test_step_weight_of_equal_units_is_61(high):
    assert shift.step_weight(unit_weights(), high, high - 61) == pytest.approx(61.0, abs=1e-9)


def test_step_weight_follows_the_netlist():
    # 573 to 512 clears b5 b4 b3 b2 b0 (61 units); one heavy b5 unit adds one
    weights = unit_weights()
    weights["bot5"] += 5.4e-15
    unit = sum(weights[f"bot{bit}"] for bit in range(10)) / 1023
    expected = 62 * 5.4e-15 / unit
    assert shift.step_weight(weights, 573, 512) == pytest.approx(expected, rel=1e-9)
    # a heavy bit that the step does not move only changes the mean unit
    weights = unit_weights()
    weights["bot9"] += 5.4e-15
    unit = sum(weights[f"bot{bit}"] for bit in range(10)) / 1023
    assert shift.step_weight(weights, 573, 512) == pytest.approx(61 * 5.4e-15 / unit, rel=1e-9)
    # a step with bits going both ways counts each with its sign
    assert shift.step_weight(unit_weights(), 128, 67) == pytest.approx(61.0, abs=1e-9)


def test_parse_weights_needs_every_group():
    text = "\n".join(f"weight_{group} = {value:.6e}" for group, value in unit_weights().items())
    weights = shift.parse_weights(text)
    assert weights["bots"] == pytest.approx(61 * 5.4e-15)
    assert weights["bot9"] == pytest.approx(512 * 5.4e-15)
    with pytest.raises(shift.BenchError):
        shift.parse_weights(text.replace("weight_bot7", "weight_lost"))
    with pytest.raises(shift.BenchError):
        shift.parse_weights(text.replace("weight_bots = ", "weight_bots = -"))
    with pytest.raises(shift.BenchError):
        shift.parse_weights("")


def test_weight_deck_drives_each_group_once():
    text = shift.weight_deck("header.spice", "netlist.spice")
    for group in shift.GROUPS:
        assert text.count(f"alter @vg_{group}[acmag] = 1") == 1
        assert f'echo "weight_{group} = $&weight"' in text


@pytest.mark.parametrize("order", [[61.00, 61.02, 61.05], [61.05, 61.02, 61.00], [61.02, 61.05, 61.00]])
def test_spread_in_any_order(order):
    assert shift.alpha_spread(order) == pytest.approx(0.05, abs=1e-12)


def test_parse_reads_needs_every_measure():
    text = "\n".join(f"read_{name} = {value:.6e}" for name, value in reads(61.0).items())
    assert shift.parse_reads(text, shift.READS)["plain"] == pytest.approx(0.08)
    with pytest.raises(shift.BenchError):
        shift.parse_reads(text.replace("read_step", "read_lost"), shift.READS)
    with pytest.raises(shift.BenchError):
        shift.parse_reads("", shift.READS)


def test_plan_keeps_break_before_make():
    timeline, read_times, stop = shift.plan(27040.0)
    step = 0.5e-9
    time = 0.0
    while time < stop:
        assert not (timeline.level("drv_en", time) and timeline.level("track", time)), time
        time += step


def dac_code(timeline, when):
    return sum(timeline.level(f"dac{bit}", when) << bit for bit in range(10))


@pytest.mark.parametrize("rntc", [526.3, 80910.0])
def test_reads_at_the_read_code_and_the_step_below(rntc):
    timeline, read_times, _ = shift.plan(rntc)
    code = shift.sar_trials(shift.ideal_input(rntc))[1]
    assert dac_code(timeline, read_times["plain"]) == code + 61
    assert dac_code(timeline, read_times["shifted"]) == code + 61
    assert dac_code(timeline, read_times["step"]) == code
    assert timeline.level("shift_dn", read_times["plain"]) == 0
    assert timeline.level("shift_dn", read_times["step"]) == 0
    assert timeline.level("shift_dn", read_times["shifted"]) == 1
    assert read_times["plain"] < read_times["step"] < read_times["shifted"]


def test_level_without_room_for_the_read_code_fails():
    with pytest.raises(shift.BenchError):
        shift.plan(1.0e6)


def test_model_difference_catches_a_two_lsb_error():
    model = [60.98] * 5
    bench = [60.97, 60.99, 60.98, 60.96, 60.97]
    assert shift.model_difference(model, bench) == pytest.approx(0.02, abs=1e-9)
    off = [alpha + 2.0 for alpha in bench]
    assert shift.model_difference(model, off) > 0.25
    # the worst level first and last
    assert shift.model_difference([61.0] * 3, [63.5, 61.1, 60.9]) == pytest.approx(2.5, abs=1e-9)
    assert shift.model_difference([61.0] * 3, [60.9, 61.1, 58.5]) == pytest.approx(2.5, abs=1e-9)


def test_model_difference_needs_pairs():
    with pytest.raises(shift.BenchError):
        shift.model_difference([61.0] * 4, [61.0] * 5)
    with pytest.raises(shift.BenchError):
        shift.model_difference([], [])
