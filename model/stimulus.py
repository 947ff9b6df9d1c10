# ============================================================================
# stimulus.py  self-test stimuli and records
# ============================================================================

import dataclasses

import numpy as np

from .converter import CODES

BOW_LSB   = 27.0    # 27 x^2 (x - 1) LSB, -4 LSB at its deepest
ROW_HITS  = 4
SIDE_HITS = 32

# smooth stimuli that are no polynomial, for the knot sweep
RC_SPAN     = (-8.0, 1032.0)   # LSB, overdriving both ends
RC_TIMES    = 3.0              # record length in time constants
DRIFT_MID   = 512.0
DRIFT_SWING = 530.0            # LSB, overdriving both ends
DRIFT_TURNS = 0.75             # periods of the drift over the record


# ---------------------------------------------------------------- stimuli
def _fraction(samples):
    if samples < 1:
        raise ValueError("the stimulus needs at least one sample")
    return (np.arange(samples) + 0.5) / samples


def bowed_ramp_levels(samples, bow=BOW_LSB):
    """Full range bowed by bow x^2 (x - 1) LSB, a cubic in time."""
    x = _fraction(samples)
    return CODES * x + bow * x**2 * (x - 1.0)


def rc_charge_levels(samples):
    """An RC charge over RC_TIMES time constants, fast at the start."""
    u = _fraction(samples)
    low, high = RC_SPAN
    return low + (high - low) * (1.0 - np.exp(-RC_TIMES * u)) / (1.0 - np.exp(-RC_TIMES))


def sine_drift_levels(samples):
    """A slow sinusoidal drift from below code 0 over the top and back to mid-scale."""
    u = _fraction(samples)
    return DRIFT_MID - DRIFT_SWING * np.cos(2.0 * np.pi * DRIFT_TURNS * u)


STIMULI = {
    "bowed ramp": bowed_ramp_levels,
    "rc charge":  rc_charge_levels,
    "sine drift": sine_drift_levels,
}
RECORDS = ("two-ramp", "alternating")


# ---------------------------------------------------------------- records
@dataclasses.dataclass(frozen=True, eq=False)
class Record:
    codes:   np.ndarray    # one a conversion
    shifted: np.ndarray    # 0 or 1
    times:   np.ndarray    # conversion periods; both ramps share them in the two-ramp record


def conversion_record(converter, hits, rng, kind="two-ramp", stimulus="bowed ramp"):
    """Self-test record of hits pairs a code on average.

    In the two-ramp record the stimulus is played twice, plain and shifted,
    and pair k of both ramps is taken at time k. In the alternating record
    conversion j sees the stimulus at time j, plain first, as the channel
    converts a drifting input with SHIFT_EN high.
    """
    if stimulus not in STIMULI:
        raise ValueError(f"stimulus {stimulus!r} is not one of {', '.join(STIMULI)}")
    if kind not in RECORDS:
        raise ValueError(f"record {kind!r} is not one of {', '.join(RECORDS)}")
    if hits < 1:
        raise ValueError("the stimulus needs at least one hit a code")
    pairs = int(hits) * CODES
    if kind == "two-ramp":
        levels = STIMULI[stimulus](pairs)
        index = np.arange(pairs)
        codes = np.concatenate([converter.convert(levels, shifted=False, rng=rng),
                                converter.convert(levels, shifted=True, rng=rng)])
        return Record(codes=codes, shifted=np.repeat([0, 1], pairs), times=np.concatenate([index, index]))
    levels = STIMULI[stimulus](2 * pairs)
    shifted = np.arange(2 * pairs) % 2
    codes = converter.convert(levels, shifted=shifted.astype(bool), rng=rng)
    return Record(codes=codes, shifted=shifted, times=np.arange(2 * pairs))


def selftest_record(converter, hits, rng):
    """Plain and shifted codes of the two-ramp record on the bowed ramp, for the pair form."""
    record = conversion_record(converter, hits, rng)
    pairs = record.codes.size // 2
    return record.codes[:pairs], record.codes[pairs:]
