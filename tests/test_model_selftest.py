# ============================================================================
# test_model_selftest.py  USER-SMILE error figure against the histogram
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import histogram, selftest  # noqa: E402
from model.converter import CODES, Converter, unit_capacitances  # noqa: E402

BUDGET_SIGMA = 0.0029    # unit capacitor sigma of the architecture's budget


def budget_converter(seed, **options):
    return Converter.from_units(unit_capacitances(BUDGET_SIGMA, np.random.default_rng(seed)), **options)


# ---------------------------------------------------------------- reference
def test_reference_is_the_static_inl():
    converter = budget_converter(3, noise_lsb=0.3, offset_lsb=2.0)
    reference = selftest.reference_inl(converter)
    assert np.abs(reference - converter.static_inl()).max() < 0.01


def test_compare_picks_the_worst_code_in_both_orders():
    reference = np.zeros(CODES)
    for code, other in ((2, 1021), (1021, 2)):
        estimated = np.zeros(CODES)
        estimated[code], estimated[other] = -0.4, 0.25
        assert selftest.compare(estimated, reference) == (pytest.approx(0.4), code)


def test_worse_shape_is_picked_in_both_orders():
    converter = budget_converter(5)
    forward = selftest.usersmile_worst(converter, 4, shapes=("linear", "step"))
    backward = selftest.usersmile_worst(converter, 4, shapes=("step", "linear"))
    assert forward == backward
    errors = {shape: selftest.usersmile_error(converter, 4, shape=shape) for shape in ("linear", "step")}
    assert forward == (max(errors.values()), max(errors, key=errors.get))
    assert errors["linear"] != errors["step"]


# ---------------------------------------------------------------- alpha
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_estimator_fed_a_wrong_alpha_fails_the_figure(factor):
    converter = budget_converter(1)
    right = selftest.usersmile_run(converter, 4, alpha=converter.alpha)
    wrong = selftest.usersmile_run(converter, 4, alpha=factor * converter.alpha)
    assert right.error < selftest.ROW_LIMIT + 0.1
    assert wrong.error > 10 * selftest.ROW_LIMIT


def test_shift_of_twice_the_units_is_caught_by_alpha():
    # The estimator solves alpha, so a 122-unit shift still gives a good INL.
    # It is caught by the alpha found against the netlist's 61 units.
    netlist = budget_converter(2)
    doubled = Converter.from_units(unit_capacitances(BUDGET_SIGMA, np.random.default_rng(2), shift_units=122))
    run = selftest.usersmile_run(doubled, 4)
    assert selftest.alpha_error(run.alpha, doubled) == pytest.approx(0.0, abs=0.1)
    assert selftest.alpha_error(run.alpha, netlist) == pytest.approx(61.0, abs=0.5)
    assert abs(selftest.alpha_error(run.alpha, netlist)) > selftest.ALPHA_AGREEMENT


def test_even_shift_of_64_units_fails_the_pair_form():
    # A shift that is a multiple of 8 codes leaves the ISB and LSB segments
    # unseen by the pairs, so their estimate is noise there. The conversion
    # form sees those segments in every conversion and is not held to this.
    for seed in range(3):
        converter = Converter.from_units(
            unit_capacitances(BUDGET_SIGMA, np.random.default_rng(seed), shift_units=64))
        assert selftest.usersmile_error(converter, 4, seed=seed, form="pairs") > selftest.ROW_LIMIT


# ---------------------------------------------------------------- sampler
def test_sampler_bow_is_reported_apart_and_not_recovered():
    def bow(level):
        fraction = np.clip(level / 1024, 0, 1)
        return 4.0 * 0.5 * fraction * (1 - fraction)

    converter = budget_converter(4, sampler=bow)
    own = selftest.sampler_inl(converter)
    assert own[512] == pytest.approx(-0.5, abs=0.02)
    assert np.abs(own).max() == pytest.approx(0.5, abs=0.02)

    run = selftest.usersmile_run(converter, 32, shape="constant")
    full = histogram.ramp_linearity(converter.convert(histogram.dense_ramp(256))).inl
    assert run.error < selftest.noise_bound(run.estimate, selftest.ROW_NOISE) + 0.05
    assert selftest.compare(run.estimate.inl, full)[0] > 0.4
    with pytest.raises(ValueError):
        selftest.sampler_inl(budget_converter(4))


# ---------------------------------------------------------------- the row
def test_row_at_32_hits_meets_the_limit():
    converter = budget_converter(0)
    run = selftest.usersmile_run(converter, 32, shape="constant", alpha_pp=0.0)
    assert selftest.noise_bound(run.estimate, selftest.ROW_NOISE) < selftest.ROW_LIMIT / 2
    errors = [selftest.usersmile_worst(budget_converter(seed), 32, seed=seed)[0] for seed in range(8)]
    assert sum(error <= selftest.ROW_LIMIT for error in errors) >= 7


@pytest.mark.parametrize("form", [
    pytest.param("pairs", marks=pytest.mark.xfail(
        strict=True, reason="four hits a code leave about 0.33 LSB at 3 sigma from noise alone in the "
                            "pair form (Section III-B), above the 0.3 LSB row")),
    "conversions",
])
def test_noise_bound_at_four_hits_is_within_the_limit(form):
    converter = budget_converter(0)
    run = selftest.usersmile_run(converter, 4, shape="constant", alpha_pp=0.0, form=form)
    assert selftest.noise_bound(run.estimate, selftest.ROW_NOISE) <= selftest.ROW_LIMIT
