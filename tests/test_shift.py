# ============================================================================
# test_shift.py  known answers for the alpha measurement
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import shift  # noqa: E402

LSB_V = 1.55e-3


def reads(alpha, step_lsb=1024.0, offset=0.2):
    """Top-minus-hold readings of a DAC whose full step is step_lsb LSB."""
    lsb = LSB_V * 1024 / step_lsb
    return {
        "plain": offset,
        "shifted": offset - alpha * lsb,
        "low_before": -0.4,
        "low_after": -0.4 + 512 * lsb,
        "high_before": -0.3,
        "high_after": -0.3 + 511 * lsb,
    }


def test_sar_trials_known_codes():
    assert shift.sar_trials(300.4) == ([512, 256, 384, 320, 288, 304, 296, 300, 302, 301], 300)
    assert shift.sar_trials(0.2)[1] == 0
    assert shift.sar_trials(1023.9)[1] == 1023
    assert shift.sar_trials(511.99)[1] == 511


def test_alpha_known_answer():
    assert shift.alpha_lsb(reads(61.0)) == pytest.approx(61.0, abs=1e-9)
    assert shift.alpha_lsb(reads(60.5)) == pytest.approx(60.5, abs=1e-9)


def test_alpha_catches_a_factor_of_two():
    assert shift.alpha_lsb(reads(122.0)) == pytest.approx(122.0, abs=1e-9)
    # a normalisation that lost its upper half would read double
    half = reads(61.0)
    half["high_after"] = half["high_before"]
    assert shift.alpha_lsb(half) == pytest.approx(61.0 * 1023 / 512, rel=1e-9)


def test_alpha_sign_follows_the_shift_plate():
    swapped = reads(61.0)
    swapped["plain"], swapped["shifted"] = swapped["shifted"], swapped["plain"]
    assert shift.alpha_lsb(swapped) == pytest.approx(-61.0, abs=1e-9)


def test_negative_step_fails():
    bad = reads(61.0)
    bad["low_after"], bad["low_before"] = bad["low_before"], bad["low_after"]
    bad["high_after"], bad["high_before"] = bad["high_before"], bad["high_after"]
    with pytest.raises(shift.BenchError):
        shift.alpha_lsb(bad)


@pytest.mark.parametrize("order", [[61.00, 61.02, 61.05], [61.05, 61.02, 61.00], [61.02, 61.05, 61.00]])
def test_spread_in_any_order(order):
    assert shift.alpha_spread(order) == pytest.approx(0.05, abs=1e-12)


def test_parse_reads_needs_every_measure():
    text = "\n".join(f"read_{name} = {value:.6e}" for name, value in reads(61.0).items())
    assert shift.parse_reads(text)["plain"] == pytest.approx(0.2)
    with pytest.raises(shift.BenchError):
        shift.parse_reads(text.replace("read_high_after", "read_lost"))
    with pytest.raises(shift.BenchError):
        shift.parse_reads("")


def test_plan_keeps_break_before_make():
    timeline, read_times, stop = shift.plan(27040.0)
    step = 0.5e-9
    time = 0.0
    while time < stop:
        assert not (timeline.level("drv_en", time) and timeline.level("track", time)), time
        time += step


def test_reads_happen_before_the_next_preload():
    timeline, read_times, _ = shift.plan(80910.0)
    code = shift.sar_trials(shift.ideal_input(80910.0))[1]
    for name in ("plain", "shifted"):
        when = read_times[name]
        value = sum(timeline.level(f"dac{bit}", when) << bit for bit in range(10))
        assert value == code
    assert timeline.level("shift_dn", read_times["plain"]) == 0
    assert timeline.level("shift_dn", read_times["shifted"]) == 1
