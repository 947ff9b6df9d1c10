# ============================================================================
# test_model_histogram.py  ramp histogram DNL, INL and worst pick
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.converter import CODES, WEIGHTS, Converter  # noqa: E402
from model.histogram import dense_ramp, endpoint, ramp_linearity, worst  # noqa: E402


def linearity_of(converter, hits=32):
    return ramp_linearity(converter.convert(dense_ramp(hits)))


def test_ideal_converter_is_flat():
    record = linearity_of(Converter.ideal())
    assert np.abs(record.inl).max() < 0.02
    assert np.abs(record.dnl).max() < 0.05
    assert record.inl[0] == record.inl[1] == record.inl[1023] == 0.0


@pytest.mark.parametrize("msb_units, expected", [(513, 2 * 1023 / 1024 - 1), (511, -1.0)])
def test_known_dnl_at_the_major_carry(msb_units, expected):
    bits = WEIGHTS.astype(float)
    bits[0] = msb_units
    record = linearity_of(Converter.from_capacitances(bits, shift=61.0))
    assert record.dnl[511] == pytest.approx(expected, abs=0.04)
    others = np.delete(record.dnl[1:1023], 510)
    assert np.abs(others).max() < 0.05
    assert worst(record.dnl[1:1023], first=1) == (511, pytest.approx(record.dnl[511]))


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_known_inl_of_one_raised_level(step):
    table = np.zeros(CODES)
    table[512] = step
    record = linearity_of(Converter.ideal(driver=table), hits=64)
    assert record.inl[512] == pytest.approx(step, abs=0.03)
    assert record.dnl[511] == pytest.approx(step, abs=0.05)
    assert record.dnl[512] == pytest.approx(-step, abs=0.05)


def test_endpoint_removes_offset_and_gain_only():
    codes = np.arange(CODES, dtype=float)
    bow = 0.8 * np.sin(np.pi * (codes - 1) / 1022)
    pinned = endpoint(0.3 + 0.002 * codes + bow)
    assert pinned[1:] == pytest.approx(bow[1:], abs=1e-12)
    assert pinned[0] == 0.0


@pytest.mark.parametrize("values, index, value", [
    ([-0.9, 0.2, 0.4, -0.1], 0, -0.9),
    ([0.2, 0.4, -0.1, -0.9], 3, -0.9),
    ([0.7, -0.2, 0.1, 0.3], 0, 0.7),
    ([0.3, 0.1, -0.2, 0.7], 3, 0.7),
])
def test_worst_is_picked_in_both_orders(values, index, value):
    assert worst(values) == (index, value)
    assert worst(values, first=1) == (index + 1, value)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, np.nan, 0.2])


def test_short_or_garbled_ramp_fails():
    codes = Converter.ideal().convert(dense_ramp(8))
    with pytest.raises(ValueError, match="1023"):
        ramp_linearity(codes[: codes.size // 2])
    with pytest.raises(ValueError, match="integers"):
        ramp_linearity(codes.astype(float) + 0.5)
    with pytest.raises(ValueError, match="outside"):
        ramp_linearity(np.r_[codes, 1024])
    with pytest.raises(ValueError):
        ramp_linearity(np.array([], dtype=int))
