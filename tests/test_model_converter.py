# ============================================================================
# test_model_converter.py  SAR converter model
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.converter import (ALPHA_WINDOW, CODES, WEIGHTS, Converter,  # noqa: E402
                             alpha_shape, unit_capacitances)


def test_ideal_codes_are_the_floor_of_the_level():
    levels = np.array([0.0, 0.4, 1.0, 511.999, 512.0, 700.3, 1022.9, 1023.5, 1030.0, -3.0])
    codes = Converter.ideal().convert(levels)
    assert codes.tolist() == [0, 0, 1, 511, 512, 700, 1022, 1023, 1023, 0]


def test_shift_adds_alpha_after_the_sampler():
    bow = (np.array([0.0, 1024.0]), np.array([0.0, 8.0]))
    converter = Converter.ideal(sampler=bow)
    levels = np.array([100.2, 400.7, 800.1])
    plain, shifted = converter.convert(levels), converter.convert(levels, shifted=True)
    assert (shifted - plain).tolist() == [61, 61, 61]
    assert plain.tolist() == [100, 403, 806]


def test_alpha_is_the_shift_over_the_mean_unit():
    bits = 2.0 * WEIGHTS
    converter = Converter.from_capacitances(bits, shift=122.0, top=2 * 1150.0)
    assert converter.alpha == pytest.approx(61.0)
    assert converter.weights.sum() == pytest.approx(1023.0)
    assert converter.top_step(1.8) == pytest.approx(1.8 / 1150.0)
    assert Converter.from_capacitances(bits, shift=244.0).alpha == pytest.approx(122.0)


def test_offset_moves_every_transition_one_way():
    levels = np.array([10.4, 10.6, 500.45])
    assert Converter.ideal(offset_lsb=0.5).convert(levels).tolist() == [10, 11, 500]
    assert Converter.ideal(offset_lsb=-0.5).convert(levels).tolist() == [9, 10, 499]


def test_driver_error_moves_its_own_trial_level():
    table = np.zeros(CODES)
    table[512] = 0.75
    converter = Converter.ideal(driver=table)
    assert converter.convert(np.array([512.5, 512.8, 511.9])).tolist() == [511, 512, 511]
    assert converter.static_inl()[512] == pytest.approx(0.75)
    with pytest.raises(ValueError, match="driver"):
        Converter.ideal(driver=np.zeros(CODES - 1))


def test_alpha_shapes_hold_their_peak_to_peak_in_the_window():
    window = np.linspace(ALPHA_WINDOW[0], ALPHA_WINDOW[1], 1001) * CODES
    for shape, expected in (("constant", 0.0), ("linear", 0.05), ("step", 0.05)):
        alpha = Converter.ideal(alpha_shape=shape, alpha_pp=0.05).alpha_at(window)
        assert np.ptp(alpha) == pytest.approx(expected)
    step = alpha_shape(np.array([100.0, 900.0]), "step")
    assert step.tolist() == [-0.5, 0.5]
    with pytest.raises(ValueError):
        Converter.ideal(alpha_shape="ramp")


def test_unit_mismatch_sums_units_into_bits():
    assert np.allclose(unit_capacitances(0.0, np.random.default_rng(0)).bits, WEIGHTS)
    draws = [unit_capacitances(0.01, np.random.default_rng(seed)) for seed in range(1500)]
    msb = np.array([draw.bits[0] for draw in draws])
    shift = np.array([draw.shift for draw in draws])
    assert np.std(msb) == pytest.approx(0.01 * np.sqrt(512), rel=0.1)
    assert np.std(shift) == pytest.approx(0.01 * np.sqrt(61), rel=0.1)


def test_noise_needs_a_seeded_generator_and_repeats_with_it():
    converter = Converter.ideal(noise_lsb=0.3)
    levels = np.linspace(0, 1023, 5000)
    with pytest.raises(ValueError, match="Generator"):
        converter.convert(levels)
    first = converter.convert(levels, rng=np.random.default_rng(7))
    again = converter.convert(levels, rng=np.random.default_rng(7))
    assert np.array_equal(first, again)
    spread = np.std(first - np.floor(levels))
    assert 0.3 < spread < 0.5


def test_bad_weights_fail():
    with pytest.raises(ValueError):
        Converter(weights=np.ones(9))
    with pytest.raises(ValueError):
        Converter.from_capacitances(np.r_[WEIGHTS[:-1], 0.0], shift=61.0)


def test_decision_noise_is_drawn_for_every_trial():
    # At 511.7 one wrong MSB decision gives 512, but only a second wrong
    # decision reaches 513, so per-decision noise rarely moves two codes.
    levels = np.full(200_000, 511.7)
    rng = np.random.default_rng(3)
    once = Converter.ideal(noise_lsb=0.5).convert(levels, rng=rng)
    every = Converter.ideal(decision_noise_lsb=0.5).convert(levels, rng=rng)
    assert np.mean(once == 512) == pytest.approx(np.mean(every == 512), abs=0.01)
    assert np.mean(once == 513) == pytest.approx(0.0047, abs=0.001)
    assert np.mean(every == 513) < 0.002


def test_alpha_terms_of_block_runs_add_to_the_capacitor_ratio():
    converter = Converter.from_capacitances(WEIGHTS * 5.4, shift=61 * 5.4, alpha_extra_lsb=-0.12)
    assert converter.alpha == pytest.approx(60.88)
    with pytest.raises(ValueError, match="1023"):
        Converter(weights=2.0 * WEIGHTS)
