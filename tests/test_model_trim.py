# ============================================================================
# test_model_trim.py  known answers for the bit-weight trim search
# ============================================================================

import numpy as np
import pytest

from model import trim
from model.converter import WEIGHTS, Converter
from model.selftest import reference_inl

ERRORS = np.array([0.75, -0.5, 0.25, 0.125, -0.0625, 0.0, 0.0, 0.0, 0.0, 0.0])


def planted(errors=ERRORS):
    return Converter.from_capacitances(WEIGHTS + errors, 61.0)


def test_fit_recovers_planted_bit_errors():
    found = trim.fit_bit_errors(reference_inl(planted()))
    # a common scale of the weights is the end-point line's gain, so compare
    # the errors less their share of a gain change
    expected = ERRORS - WEIGHTS * ERRORS.sum() / WEIGHTS.sum()
    assert found == pytest.approx(expected, abs=0.02)


def test_search_on_exact_steps_leaves_quantisation_only():
    reference = reference_inl(planted())
    counts, residue = trim.search(reference)
    assert residue < 0.08
    assert trim.trimmed_error(reference, counts) < 0.08
    assert trim.trimmed_error(reference, np.zeros(10)) > 0.7


def test_a_doubled_trim_is_caught():
    reference = reference_inl(planted())
    counts, _ = trim.search(reference)
    assert trim.trimmed_error(reference, 2 * counts) > 0.6
    assert trim.trimmed_error(reference, -counts) > 1.4


def test_trim_inl_sign_and_endpoints():
    counts = np.zeros(10)
    counts[0] = 16                        # bot9 one LSB heavy
    inl = trim.trim_inl(counts)
    assert inl[1] == pytest.approx(0.0, abs=1e-12) and inl[1023] == pytest.approx(0.0, abs=1e-12)
    # the MSB transition moves up by one LSB against the line
    assert inl[512] - inl[511] == pytest.approx(1.0 - 1.0 / 1022, abs=1e-9)


def test_trimmed_error_picks_the_worst_in_both_orders():
    reference = np.zeros(1024)
    reference[5], reference[900] = 0.4, -0.9
    assert trim.trimmed_error(reference, np.zeros(10)) == pytest.approx(0.9, abs=0.01)
    reference[5], reference[900] = -0.9, 0.4
    assert trim.trimmed_error(reference, np.zeros(10)) == pytest.approx(0.9, abs=0.01)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        trim.fit_bit_errors(np.zeros(1000))
    bad = np.zeros(1024)
    bad[7] = np.nan
    with pytest.raises(ValueError):
        trim.fit_bit_errors(bad)
    with pytest.raises(ValueError):
        trim.trim_inl(np.zeros(9))
