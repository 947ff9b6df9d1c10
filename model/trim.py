# ============================================================================
# trim.py  segment trim from the resolved self-test errors
# ============================================================================
#
# A segment value of the USER-SMILE estimate is corrected only where it
# stands above its own noise and above what the alpha variation can put
# there. The trim subtracts the passed segment values from every code's
# level, as a digital correction of the output.

import math

import numpy as np

from . import histogram, usersmile
from .converter import TOP_CODE

# Chance that one record of pure noise passes any gate at all. Over the 27
# free segment values it sets the two-sided threshold near 3.9 sigma.
FAMILY_RATE = 0.0025
FREE_VALUES = usersmile.BASIS.shape[1]
WORSE_LSB   = 0.02     # a trim that raises the largest INL by more than this made it worse


# ---------------------------------------------------------------- gate
def noise_threshold(values=FREE_VALUES, rate=FAMILY_RATE):
    """Two-sided normal threshold in sigma for a family-wise rate over values tests (Bonferroni)."""
    if values < 1 or not 0 < rate < 1:
        raise ValueError("the gate needs at least one value and a rate between 0 and 1")
    tail = rate / (2.0 * values)
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2.0)) > tail:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def shift_bounds(alpha_pp):
    """Error that an alpha varying by alpha_pp peak to peak can leave in each segment value.

    Section III-C bounds the k-th MSB value by k times the largest alpha
    error. Taken from the nearer pinned end (segments 0 and 15), with the
    largest alpha error half the peak to peak and a factor of two for the
    chain's spread. ISB and LSB values are crossed by every shift many times
    and get the bound of one segment.
    """
    if not alpha_pp >= 0:
        raise ValueError("the alpha variation must be a peak to peak of 0 or more")
    steps = np.minimum(np.arange(usersmile.MSB_COUNT), usersmile.MSB_COUNT - 1 - np.arange(usersmile.MSB_COUNT))
    lower = np.ones(usersmile.ISB_COUNT + usersmile.LSB_COUNT)
    return alpha_pp * np.concatenate([steps, lower]).astype(float)


def gate(estimate, alpha_pp, noise_rms=None, threshold=None):
    """Segment values that pass the gate, the others at 0, and the mask of those passed."""
    threshold = noise_threshold() if threshold is None else threshold
    values = estimate.segments
    limit = threshold * estimate.segment_sigma(noise_rms) + shift_bounds(alpha_pp)
    passed = np.abs(values) > limit
    return np.where(passed, values, 0.0), passed


# ---------------------------------------------------------------- trim
def correction(segments):
    """INL of every code that the trim removes, from 32 segment values."""
    segments = np.asarray(segments, dtype=float)
    if segments.shape != (usersmile.SEGMENTS,) or not np.all(np.isfinite(segments)):
        raise ValueError(f"a trim holds {usersmile.SEGMENTS} finite segment values")
    return usersmile.segment_matrix(np.arange(TOP_CODE + 1)) @ segments


def trimmed_error(reference, segments=None):
    """Largest |INL| over codes 1..1023 of the histogram INL once the trim is applied."""
    reference = np.asarray(reference, dtype=float)
    residue = histogram.endpoint(reference)
    if segments is not None:
        residue = residue - histogram.endpoint(correction(segments))
    return float(np.abs(residue[1:]).max())


# ---------------------------------------------------------------- statistics
def shares(before, after, worse=WORSE_LSB):
    """Share of trials made worse by more than worse LSB, and share at least halved."""
    before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
    if before.shape != after.shape or before.ndim != 1 or before.size == 0:
        raise ValueError("trim trials must pair one before with one after figure")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise ValueError("a trim figure is not finite")
    return float(np.mean(after > before + worse)), float(np.mean(after <= before / 2))
