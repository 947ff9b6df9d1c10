# ============================================================================
# trim.py  digital bit-weight trim from the identified INL
# ============================================================================

import numpy as np

from . import histogram
from .converter import BITS, CODES, TOP_CODE

TRIM_STEP  = 1.0 / 16     # LSB a trim count
TRIM_RANGE = 32           # counts each way, +-2 LSB


def bit_matrix():
    """Bits of every code, bot9 first, one row a code."""
    return ((np.arange(CODES)[:, None] >> np.arange(BITS - 1, -1, -1)) & 1).astype(float)


def trim_inl(counts, step=TRIM_STEP):
    """End-point INL that a trim of each bit weight by counts x step stands for."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (BITS,):
        raise ValueError(f"a trim holds {BITS} counts, bot9 first")
    return histogram.endpoint(bit_matrix() @ (counts * step))


def fit_bit_errors(inl):
    """Bit weight errors, in LSB, that best explain an INL in the least-squares sense.

    A change of every weight in proportion to its size is a gain error, which
    the end-point INL cannot see, so the errors are taken with a zero sum, as
    weights normalised to 1023 LSB have.
    """
    inl = np.asarray(inl, dtype=float)
    if inl.shape != (CODES,) or not np.all(np.isfinite(inl)):
        raise ValueError(f"an INL of {CODES} finite values is needed")
    basis = histogram.ENDPOINT @ bit_matrix()
    errors, *_ = np.linalg.lstsq(basis[1:], histogram.endpoint(inl)[1:], rcond=None)
    sizes = 2.0 ** np.arange(BITS - 1, -1, -1)
    return errors - sizes * errors.sum() / sizes.sum()


def search(inl, step=TRIM_STEP, span=TRIM_RANGE, passes=4):
    """Trim counts that minimise the largest |INL - trim INL| over codes 1..1023.

    The search starts from the rounded least-squares fit and moves one bit's
    count at a time by one step while the largest residue falls.
    """
    inl = histogram.endpoint(np.asarray(inl, dtype=float))
    counts = np.clip(np.round(fit_bit_errors(inl) / step), -span, span)

    def residue(trial):
        return float(np.abs(inl[1:] - trim_inl(trial, step)[1:]).max())

    best = residue(counts)
    for _ in range(passes):
        moved = False
        for bit in range(BITS):
            for change in (-1, 1):
                trial = counts.copy()
                trial[bit] = np.clip(trial[bit] + change, -span, span)
                value = residue(trial)
                if value < best - 1e-12:
                    counts, best, moved = trial, value, True
        if not moved:
            break
    return counts.astype(int), best


def trimmed_error(reference, counts, step=TRIM_STEP):
    """Largest |INL| of the converter's histogram INL once the trim is applied."""
    residue = histogram.endpoint(np.asarray(reference, dtype=float)) - trim_inl(counts, step)
    return float(np.abs(residue[1:TOP_CODE + 1]).max())
