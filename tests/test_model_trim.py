# ============================================================================
# test_model_trim.py  known answers for the segment trim and its gate
# ============================================================================

import numpy as np
import pytest

from model import selftest, trim, usersmile
from model.converter import WEIGHTS, Converter

NOISE = 0.3


def short_bot8(**options):
    bits = WEIGHTS.astype(float)
    bits[1] -= 1.0
    return Converter.from_capacitances(bits, 61.0 * bits.sum() / 1023, **options)


# ---------------------------------------------------------------- gate
def test_noise_threshold_is_bonferroni():
    assert trim.noise_threshold() == pytest.approx(3.91, abs=0.01)
    assert trim.noise_threshold(values=1, rate=0.05) == pytest.approx(1.960, abs=0.001)
    assert trim.noise_threshold(values=27, rate=0.0025) > trim.noise_threshold(values=10, rate=0.0025)
    with pytest.raises(ValueError):
        trim.noise_threshold(values=0)
    with pytest.raises(ValueError):
        trim.noise_threshold(rate=1.5)


def test_shift_bound_grows_to_mid_scale_from_both_pinned_ends():
    bounds = trim.shift_bounds(0.05)
    assert bounds.shape == (usersmile.SEGMENTS,)
    assert bounds[0] == 0 and bounds[15] == 0
    assert bounds[1] == pytest.approx(0.05) and bounds[14] == pytest.approx(0.05)
    assert bounds[7] == pytest.approx(0.35) and bounds[8] == pytest.approx(0.35)
    assert np.all(bounds[16:] == pytest.approx(0.05))
    assert np.all(trim.shift_bounds(0.0) == 0)
    with pytest.raises(ValueError):
        trim.shift_bounds(-0.01)


def test_gate_passes_a_resolved_error_and_leaves_noise():
    converter = short_bot8(noise_lsb=NOISE)
    run = selftest.usersmile_run(converter, 4, alpha_pp=0.0, shape="constant", seed=3)
    segments, passed = trim.gate(run.estimate, 0.0)
    assert passed[:16].sum() >= 8
    assert np.all(segments[~passed] == 0)
    assert np.all(segments[passed] == run.estimate.segments[passed])

    clean = selftest.usersmile_run(Converter.ideal(noise_lsb=NOISE), 4, alpha_pp=0.0, shape="constant", seed=3)
    assert trim.gate(clean.estimate, 0.0)[1].sum() == 0


def test_gate_on_noise_alone_lets_the_alpha_tent_through():
    # An ideal converter whose alpha steps by 0.1 LSB at mid-scale: the tent
    # in the middle MSB values passes a noise gate, and the shift bound holds it.
    converter = Converter.ideal(noise_lsb=NOISE)
    run = selftest.usersmile_run(converter, 32, alpha_pp=0.1, shape="step", seed=5)
    noise_only = trim.gate(run.estimate, 0.0)
    with_bound = trim.gate(run.estimate, 0.1)
    assert noise_only[1][:16].sum() >= 2
    assert with_bound[1].sum() == 0
    assert trim.trimmed_error(run.reference, noise_only[0]) > trim.trimmed_error(run.reference) + 0.05
    assert trim.trimmed_error(run.reference, with_bound[0]) == trim.trimmed_error(run.reference)


# ---------------------------------------------------------------- trim
def test_trim_of_the_exact_segments_removes_the_error():
    converter = short_bot8()
    reference = selftest.reference_inl(converter)
    run = selftest.usersmile_run(converter, 32, noise_lsb=NOISE, alpha_pp=0.0, shape="constant", seed=2)
    assert trim.trimmed_error(reference) == pytest.approx(0.75, abs=0.02)
    assert trim.trimmed_error(reference, run.estimate.segments) < 0.1
    assert trim.trimmed_error(reference, -run.estimate.segments) > 1.4


def test_trimmed_error_picks_the_worst_code_in_both_orders():
    for code, other in ((3, 900), (900, 3)):
        reference = np.zeros(1024)
        reference[code], reference[other] = 0.4, -0.25
        assert trim.trimmed_error(reference) == pytest.approx(0.4, abs=1e-3)


def test_correction_needs_32_finite_values():
    with pytest.raises(ValueError):
        trim.correction(np.zeros(31))
    with pytest.raises(ValueError):
        trim.correction(np.full(32, np.nan))


# ---------------------------------------------------------------- statistics
def test_shares_of_known_trials():
    before = [0.2, 0.2, 0.8, 0.8]
    after = [0.25, 0.21, 0.3, 0.5]
    assert trim.shares(before, after) == (0.25, 0.25)
    assert trim.shares(after, before) == (0.5, 0.0)


def test_shares_of_garbled_trials_fail():
    with pytest.raises(ValueError):
        trim.shares([0.1, 0.2], [0.1])
    with pytest.raises(ValueError):
        trim.shares([], [])
    with pytest.raises(ValueError):
        trim.shares([0.1, np.nan], [0.1, 0.1])
