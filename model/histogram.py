# ============================================================================
# histogram.py  DNL and INL from a dense ramp histogram
# ============================================================================

import dataclasses

import numpy as np

from .converter import CODES, TOP_CODE

RAMP_LOW  = -16.0     # LSB, below code 0 with room for offset
RAMP_HIGH = 1040.0    # LSB, above code 1023


@dataclasses.dataclass(frozen=True, eq=False)
class Linearity:
    """INL(C) is the error of the transition into code C, in LSB.

    The end-point line runs through the first and last transitions, so
    INL(1) = INL(1023) = 0. Code 0 has no lower transition and code 0 and 1023
    have no width; their INL and DNL are reported as 0.
    """

    inl:    np.ndarray
    dnl:    np.ndarray
    counts: np.ndarray


def dense_ramp(hits, low=RAMP_LOW, high=RAMP_HIGH):
    """Evenly spaced levels, hits a code on average."""
    if hits < 1:
        raise ValueError("a dense ramp needs at least one hit a code")
    samples = int(round(hits * (high - low)))
    return low + (high - low) * (np.arange(samples) + 0.5) / samples


def code_counts(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("a ramp record must be a non-empty list of codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError(f"ramp codes must be integers, not {codes.dtype}")
    if codes.min() < 0 or codes.max() > TOP_CODE:
        raise ValueError(f"ramp code outside 0..{TOP_CODE}")
    return np.bincount(codes, minlength=CODES)


def ramp_linearity(codes):
    """Linearity of codes from an evenly spaced ramp that overdrives both ends."""
    counts = code_counts(codes)
    if counts[0] == 0 or counts[TOP_CODE] == 0:
        raise ValueError("the ramp must reach codes 0 and 1023 to place the end transitions")

    # transitions into codes 1..1023, in samples
    transitions = np.concatenate(([0.0], np.cumsum(counts)[:-1].astype(float)))
    width = (transitions[TOP_CODE] - transitions[1]) / (TOP_CODE - 1)

    codes_axis = np.arange(CODES)
    inl = (transitions - transitions[1]) / width - (codes_axis - 1)
    inl[0] = 0.0
    dnl = counts / width - 1.0
    dnl[[0, TOP_CODE]] = 0.0
    return Linearity(inl=inl, dnl=dnl, counts=counts)


def endpoint_matrix():
    """Linear map that refers an INL to the line through codes 1 and 1023."""
    codes_axis = np.arange(CODES)
    fraction = (codes_axis - 1) / (TOP_CODE - 1)
    matrix = np.eye(CODES)
    matrix[:, 1] -= 1.0 - fraction
    matrix[:, TOP_CODE] -= fraction
    matrix[0] = 0.0
    return matrix


ENDPOINT = endpoint_matrix()


def endpoint(inl):
    """Refer a 1024-point INL to the line through codes 1 and 1023."""
    inl = np.asarray(inl, dtype=float)
    if inl.shape != (CODES,):
        raise ValueError(f"an INL of {CODES} codes is needed")
    return ENDPOINT @ inl


def worst(values, first=0):
    """Index and signed value of the largest magnitude; NaN or empty fails."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    index = int(np.argmax(np.abs(values)))
    return first + index, float(values[index])
