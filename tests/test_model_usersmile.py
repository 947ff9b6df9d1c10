# ============================================================================
# test_model_usersmile.py  USER-SMILE estimator on planted errors
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import histogram, selftest, stimulus, usersmile  # noqa: E402
from model.converter import CODES, WEIGHTS, Converter, unit_capacitances  # noqa: E402

NOISE = 0.3
SEEDS = range(10)


FORMS = ("pairs", "conversions")


def record(converter, hits=4, seed=0):
    return stimulus.selftest_record(converter, hits, np.random.default_rng(1000 + seed))


def conversions(converter, hits=4, seed=0, kind="two-ramp", name="bowed ramp"):
    return stimulus.conversion_record(converter, hits, np.random.default_rng(1000 + seed), kind, name)


def error_against_planted(converter, result):
    return histogram.endpoint(result.inl) - converter.static_inl()


def segmented_converter(seed, sigma=0.03):
    """Capacitor error on bot9 to bot1 and a driver bow that the 4-3-3 model holds exactly.

    bot0 is left at the mean unit, because its weight error is an INL that
    alternates from code to code, which no record shows. The driver bow
    stands for a reference that droops with the number of MSB and ISB units
    at VREF.
    """
    rng = np.random.default_rng(seed)
    bits = WEIGHTS * (1 + sigma * rng.standard_normal(10) / np.sqrt(WEIGHTS))
    bits[-1] = bits[:-1].sum() / 1022
    codes = np.arange(CODES)
    msb, isb = (codes >> 6) / 15, ((codes >> 3) & 7) / 7
    driver = 0.8 * msb * (1 - msb) + 0.1 * isb**2
    return Converter.from_capacitances(bits, shift=61 * bits[-1], driver=driver)


# ---------------------------------------------------------------- known answers
def test_ideal_converter_gives_flat_inl_and_alpha():
    converter = Converter.ideal(noise_lsb=NOISE)
    result = usersmile.estimate(*record(converter, hits=32))
    assert np.abs(result.inl).max() < selftest.noise_bound(result, NOISE)
    assert result.alpha == pytest.approx(61.0, abs=0.02)
    assert result.inl[0] == pytest.approx(0.0, abs=1e-12)
    assert result.inl[1023] == pytest.approx(0.0, abs=1e-12)


def test_residual_is_the_pair_noise_of_the_noise_analysis():
    # Section II-B: n is two conversions of noise and of quantisation, which
    # noise of 0.3 LSB or more whitens
    for noise in (0.3, 0.6):
        result = usersmile.estimate(*record(Converter.ideal(noise_lsb=noise)))
        assert result.residual_rms == pytest.approx(usersmile.noise_sigma(noise), rel=0.05)
    assert usersmile.noise_sigma(0.3) == pytest.approx(0.5888, abs=1e-4)


def test_clipped_pairs_are_dropped():
    plain, shifted = record(Converter.ideal(noise_lsb=NOISE))
    usable = np.sum((plain > 0) & (plain < 1023) & (shifted > 0) & (shifted < 1023))
    assert usable < plain.size - 200
    assert usersmile.estimate(plain, shifted).pairs == usable


# ---------------------------------------------------------------- planted errors
@pytest.mark.parametrize("form", FORMS)
def test_planted_capacitor_inl_is_recovered(form):
    # Unit sigma of 6 % plants about 1 to 2.5 LSB of INL. Each record is held
    # to 3 sigma of its own worst code from Section III-B. The worst of 1023
    # correlated codes passes that line in about one record in seven, so 7 of
    # 10 must be inside it and all inside the 6 sigma line of Section IV-B.
    within, ratios = 0, []
    for seed in SEEDS:
        converter = Converter.from_units(unit_capacitances(0.06, np.random.default_rng(seed)),
                                         noise_lsb=NOISE)
        result = selftest.estimate(conversions(converter, seed=seed), form)
        error = error_against_planted(converter, result)
        bound = selftest.noise_bound(result, NOISE)
        sigma = result.sigma(result.noise_sigma(NOISE), histogram.ENDPOINT)
        assert np.abs(converter.static_inl()).max() > 2.5 * bound
        within += np.abs(error[1:]).max() <= bound
        assert np.abs(error[1:]).max() <= 2 * bound
        ratios.append(error[2:1023] / sigma[2:1023])
    assert within >= 7
    assert 0.75 < np.sqrt(np.mean(np.concatenate(ratios) ** 2)) < 1.35


@pytest.mark.parametrize("form", [
    pytest.param("pairs", marks=pytest.mark.xfail(
        strict=True, reason="without noise the quantisation of each pair is not whitened and biases the "
                            "pair form by up to 0.08 LSB (Section III-D asks for dither)")),
    "conversions",
])
def test_planted_inl_without_noise_is_recovered_exactly(form):
    # The conversion form needs no dither: over a dense ramp the levels that
    # give a code are spread evenly over it, so their mean is its midpoint.
    for seed in range(3):
        converter = segmented_converter(seed)
        result = selftest.estimate(conversions(converter, hits=32, seed=seed), form)
        assert np.abs(error_against_planted(converter, result)[1:]).max() < 0.02
        assert np.abs(converter.static_inl()).max() > 0.4


def test_smooth_stimulus_that_is_no_polynomial_is_recovered_within_its_noise():
    # A sinusoidal drift on the alternating record, as in the field, with the
    # capacitor error of the test above it.
    within = 0
    for seed in SEEDS:
        converter = Converter.from_units(unit_capacitances(0.06, np.random.default_rng(seed)),
                                         noise_lsb=NOISE)
        result = selftest.estimate(conversions(converter, seed=seed, kind="alternating", name="sine drift"))
        error = np.abs(error_against_planted(converter, result)[1:]).max()
        bound = selftest.noise_bound(result, NOISE)
        within += error <= bound
        assert error <= 2 * bound
        assert result.alpha == pytest.approx(converter.alpha, abs=0.1)
    assert within >= 7


def test_residual_is_the_conversion_noise():
    for noise in (0.3, 0.6):
        result = selftest.estimate(conversions(Converter.ideal(noise_lsb=noise)))
        assert result.residual_rms == pytest.approx(usersmile.conversion_sigma(noise), rel=0.05)
    assert usersmile.conversion_sigma(0.3) == pytest.approx(0.4163, abs=1e-4)


def test_stimulus_that_jumps_is_refused_by_its_residual():
    converter = Converter.ideal(noise_lsb=NOISE)
    levels = stimulus.bowed_ramp_levels(8192)
    flags = np.arange(8192) % 2
    for jump in (20, -20):
        codes = converter.convert(levels + jump * (np.arange(8192) > 4096), shifted=flags.astype(bool),
                                  rng=np.random.default_rng(3))
        with pytest.raises(ValueError, match="faster than the spline can follow near t = 4"):
            usersmile.estimate_conversions(codes, flags, np.arange(8192))


def test_knots_follow_the_travel_and_not_the_count():
    # 1024 codes of travel give 16 intervals however densely they are
    # converted, and a slow drift over 100 codes gives two.
    for per_code in (4, 64):
        samples = CODES * per_code
        knots, travel = usersmile.travel_knots(np.arange(samples), stimulus.bowed_ramp_levels(samples))
        assert knots.size == 17
        assert travel[-1] == pytest.approx(1024, abs=8)
    samples = 100 * 200
    drift = np.round(400 + 100 * np.arange(samples) / samples
                     + NOISE * np.random.default_rng(0).standard_normal(samples))
    assert usersmile.travel_knots(np.arange(samples), drift)[0].size == 3
    assert usersmile.travel_knots(np.arange(samples), drift, spacing=25)[0].size == 5


def test_spline_basis_holds_a_cubic_and_sums_to_one():
    times = np.linspace(0, 10, 2001)
    basis = usersmile.bspline_basis(times, [0.0, 2.5, 4.0, 10.0])
    assert basis.shape == (2001, 6)
    assert np.allclose(basis.sum(axis=1), 1.0)
    cubic = 3 - times + 0.2 * times**2 - 0.03 * times**3
    fit, *_ = np.linalg.lstsq(basis, cubic, rcond=None)
    assert np.abs(basis @ fit - cubic).max() < 1e-9
    with pytest.raises(ValueError, match="rise"):
        usersmile.bspline_basis(times, [0.0, 4.0, 4.0, 10.0])


def test_planted_driver_nonlinearity_is_recovered():
    # A 1 LSB bow of the plate drivers' levels and an MSB driver that settles
    # 0.5 LSB short. The bow is not segmented, so Section III-A adds
    # max|f'| times one MSB segment (64 codes) to the noise bound.
    codes = np.arange(CODES)
    bow = 4.0 * (codes / 1023) * (1 - codes / 1023)
    driver = bow - 0.5 * ((codes >> 9) & 1)
    converter = Converter.ideal(driver=driver, noise_lsb=NOISE)
    unmodelled = 4.0 / 1023 * 64
    for seed in range(3):
        result = usersmile.estimate(*record(converter, hits=32, seed=seed))
        error = error_against_planted(converter, result)
        assert np.abs(error[1:]).max() < selftest.noise_bound(result, NOISE) + unmodelled
        assert result.inl[512] - result.inl[511] == pytest.approx(-0.5, abs=0.15)
    assert np.abs(converter.static_inl()).max() > 1.0


def test_bot0_weight_is_blind_to_the_pairs():
    # Every pair sees (INL(C) + INL(C+1)) / 2, so an LSB capacitor 0.4 unit
    # large leaves an alternating 0.4 LSB pattern that no record can show.
    bits = WEIGHTS.astype(float)
    bits[-1] = 1.4
    converter = Converter.from_capacitances(bits, shift=61.0 * 1023.4 / 1023, noise_lsb=NOISE)
    result = usersmile.estimate(*record(converter, hits=32))
    pattern = error_against_planted(converter, result)[2:1022]
    assert np.abs(pattern).max() == pytest.approx(0.4, abs=0.1)
    assert np.abs(result.lsb[1::2] - result.lsb[0::2]).max() < 0.1


# ---------------------------------------------------------------- bad records
def good_record():
    return record(Converter.ideal(noise_lsb=NOISE))


@pytest.mark.parametrize("garble, message", [
    (lambda plain, shifted: (plain, shifted[:-10]), "truncated"),
    (lambda plain, shifted: (plain[:20], shifted[:20]), "shorter than"),
    (lambda plain, shifted: (plain + 0.5, shifted), "not integers"),
    (lambda plain, shifted: (np.where(plain == 300, np.nan, plain), shifted), "NaN"),
    (lambda plain, shifted: (plain, np.where(shifted == 700, 1024, shifted)), "outside"),
    (lambda plain, shifted: (plain - 1, shifted), "outside"),
    (lambda plain, shifted: (plain.astype(str), shifted), "not integers"),
    (lambda plain, shifted: (np.full(500, 1023), np.full(500, 1023)), "clipped"),
    (lambda plain, shifted: (plain[:1500], shifted[:1500]), "every segment"),
])
def test_truncated_or_garbled_record_fails(garble, message):
    plain, shifted = garble(*good_record())
    with pytest.raises(ValueError, match=message):
        usersmile.estimate(plain, shifted)


def good_conversions():
    record_ = conversions(Converter.ideal(noise_lsb=NOISE), kind="alternating")
    return record_.codes, record_.shifted, record_.times


@pytest.mark.parametrize("garble, message", [
    (lambda codes, flags, times: (codes, flags[:-10], times), "truncated"),
    (lambda codes, flags, times: (codes, flags, times[:-1]), "truncated"),
    (lambda codes, flags, times: (codes[:100], flags[:100], times[:100]), "conversions without a clipped code"),
    (lambda codes, flags, times: (codes + 0.5, flags, times), "not integers"),
    (lambda codes, flags, times: (np.where(codes == 300, np.nan, codes), flags, times), "NaN"),
    (lambda codes, flags, times: (np.where(codes == 700, 1024, codes), flags, times), "outside"),
    (lambda codes, flags, times: (codes.astype(str), flags, times), "not integers"),
    (lambda codes, flags, times: (codes, flags * 2, times), "0 or 1"),
    (lambda codes, flags, times: (codes, flags, np.where(times == 50, np.nan, times)), "not finite"),
    (lambda codes, flags, times: (codes, np.zeros_like(flags), times), "plain and shifted"),
    (lambda codes, flags, times: (np.full(codes.size, 1023), flags, times), "clipped"),
    (lambda codes, flags, times: (codes[:1500], flags[:1500], times[:1500]), "every segment"),
])
def test_truncated_or_garbled_conversion_record_fails(garble, message):
    codes, flags, times = garble(*good_conversions())
    with pytest.raises(ValueError, match=message):
        usersmile.estimate_conversions(codes, flags, times)


def test_integral_float_codes_are_accepted():
    plain, shifted = good_record()
    exact = usersmile.estimate(plain, shifted)
    assert usersmile.estimate(plain.astype(float), shifted.astype(float)).alpha == exact.alpha
