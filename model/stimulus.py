# ============================================================================
# stimulus.py  bowed ramps of the self-test record
# ============================================================================

import numpy as np

from .converter import CODES

BOW_LSB   = 27.0    # 27 x^2 (x - 1) LSB, -4 LSB at its deepest
ROW_HITS  = 4
SIDE_HITS = 32


def bowed_ramp(hits, bow=BOW_LSB):
    """Levels in LSB over the full range, bowed by bow x^2 (x - 1)."""
    if hits < 1:
        raise ValueError("the stimulus needs at least one hit a code")
    samples = int(hits) * CODES
    x = (np.arange(samples) + 0.5) / samples
    return CODES * x + bow * x**2 * (x - 1.0)


def selftest_record(converter, hits, rng, bow=BOW_LSB):
    """Plain and shifted codes of one bowed ramp played twice.

    Both conversions of a pair see the same level, as in the two-ramp form of
    the estimator's equations. The product alternates plain and shifted codes
    on one drifting input instead, which adds the drift of one conversion
    period to alpha. At four hits a code that is a quarter LSB, which the
    estimator takes into alpha, and it varies by 0.009 LSB along the bow. The
    two-ramp form keeps that variation out of the alpha shape that the record
    is meant to set.
    """
    levels = bowed_ramp(hits, bow)
    plain = converter.convert(levels, shifted=False, rng=rng)
    shifted = converter.convert(levels, shifted=True, rng=rng)
    return plain, shifted
