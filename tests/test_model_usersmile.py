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


def record(converter, hits=4, seed=0):
    return stimulus.selftest_record(converter, hits, np.random.default_rng(1000 + seed))


def error_against_planted(converter, result):
    return histogram.endpoint(result.inl) - converter.static_inl()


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
def test_planted_capacitor_inl_is_recovered():
    # Unit sigma of 6 % plants about 1 to 2.5 LSB of INL. Each record is held
    # to 3 sigma of its own worst code from Section III-B. The worst of 1023
    # correlated codes passes that line in about one record in seven, so 7 of
    # 10 must be inside it and all inside the 6 sigma line of Section IV-B.
    within, ratios = 0, []
    for seed in SEEDS:
        converter = Converter.from_units(unit_capacitances(0.06, np.random.default_rng(seed)),
                                         noise_lsb=NOISE)
        result = usersmile.estimate(*record(converter, seed=seed))
        error = error_against_planted(converter, result)
        bound = selftest.noise_bound(result, NOISE)
        sigma = result.sigma(usersmile.noise_sigma(NOISE), histogram.ENDPOINT)
        assert np.abs(converter.static_inl()).max() > 2.5 * bound
        within += np.abs(error[1:]).max() <= bound
        assert np.abs(error[1:]).max() <= 2 * bound
        ratios.append(error[2:1023] / sigma[2:1023])
    assert within >= 7
    assert 0.75 < np.sqrt(np.mean(np.concatenate(ratios) ** 2)) < 1.35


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


def test_integral_float_codes_are_accepted():
    plain, shifted = good_record()
    exact = usersmile.estimate(plain, shifted)
    assert usersmile.estimate(plain.astype(float), shifted.astype(float)).alpha == exact.alpha
