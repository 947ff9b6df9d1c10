# ============================================================================
# test_model_linearity.py  full-record DNL, INL and SNDR
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import linearity  # noqa: E402
from model.converter import CODES, WEIGHTS, Converter  # noqa: E402

IDEAL_SQNR = 6.02 * 10 + 1.76    # 61.96 dB, full-scale sine


def test_ideal_sndr_is_the_quantisation_limit():
    assert linearity.sndr(Converter.ideal(), amplitude=511.5) == pytest.approx(IDEAL_SQNR, abs=0.1)


def test_half_amplitude_loses_six_db():
    full = linearity.sndr(Converter.ideal(), amplitude=511.5)
    half = linearity.sndr(Converter.ideal(), amplitude=511.5 / 2)
    assert full - half == pytest.approx(6.02, abs=0.15)


def test_noise_lowers_sndr_by_its_power():
    # 0.5 LSB rms beside 1/12 LSB^2 of quantisation
    noisy = linearity.sndr(Converter.ideal(noise_lsb=0.5), amplitude=511.5)
    expected = IDEAL_SQNR - 10 * np.log10((0.25 + 1 / 12) / (1 / 12))
    assert noisy == pytest.approx(expected, abs=0.4)


def test_sndr_of_a_known_record():
    samples, cycles = 4096, 67
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    tone = 100 * np.sin(phase)
    error = 1.0 * np.sin(2 * np.pi * 301 * np.arange(samples) / samples)
    assert linearity.sndr_of_codes(tone + error, cycles) == pytest.approx(40.0, abs=1e-6)
    assert linearity.sndr_of_codes(tone + 2 * error, cycles) == pytest.approx(40.0 - 6.0206, abs=1e-3)


def test_bad_sine_record_fails():
    with pytest.raises(ValueError):
        linearity.sndr_of_codes(np.arange(8), 1)
    with pytest.raises(ValueError):
        linearity.sndr_of_codes(np.r_[np.zeros(100), np.nan], 3)
    with pytest.raises(ValueError):
        linearity.sndr_of_codes(np.zeros(100), 60)


@pytest.mark.parametrize("msb_units, signed", [(513.0, 1.0), (511.0, -1.0)])
def test_known_dnl_and_inl(msb_units, signed):
    bits = WEIGHTS.astype(float)
    bits[0] = msb_units
    converter = Converter.from_capacitances(bits, shift=61.0)
    record = linearity.ramp(converter)
    assert record.dnl[511] == pytest.approx(signed, abs=0.05)
    assert linearity.dnl(converter) == pytest.approx(1.0, abs=0.05)
    assert linearity.inl(converter) == pytest.approx(0.5, abs=0.05)


def test_ideal_ramp_is_flat():
    assert linearity.dnl(Converter.ideal()) < 0.05
    assert linearity.inl(Converter.ideal()) < 0.05
    assert linearity.ramp(Converter.ideal()).counts.sum() > 60 * CODES
