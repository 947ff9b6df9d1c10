# ============================================================================
# linearity.py  full-record DNL, INL and SNDR of the model converter
# ============================================================================

import numpy as np

from . import histogram
from .converter import CODES, TOP_CODE

RAMP_HITS      = 256
SINE_SAMPLES   = 8192
SINE_CYCLES    = 1021        # prime, so every sample falls on its own phase
SINE_AMPLITUDE = 506.0       # LSB, 0.1 dB below full scale to leave room for offset
MIDSCALE       = CODES / 2


# ---------------------------------------------------------------- ramp
def ramp(converter, hits=RAMP_HITS, seed=0):
    """Histogram linearity of a dense ramp through the converter, noise included."""
    rng = np.random.default_rng(seed)
    return histogram.ramp_linearity(converter.convert(histogram.dense_ramp(hits), rng=rng))


def dnl(converter, hits=RAMP_HITS, seed=0):
    """Largest |DNL| over codes 1..1022, in LSB."""
    return abs(histogram.worst(ramp(converter, hits, seed).dnl[1:TOP_CODE], first=1)[1])


def inl(converter, hits=RAMP_HITS, seed=0):
    """Largest |INL| over codes 1..1023, end-point line, in LSB."""
    return abs(histogram.worst(ramp(converter, hits, seed).inl[1:], first=1)[1])


# ---------------------------------------------------------------- sine
def sndr_of_codes(codes, cycles):
    """SNDR in dB of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ValueError("a sine record needs at least 16 codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a sine code is not finite")
    if not 0 < cycles < codes.size // 2:
        raise ValueError(f"{cycles} cycles do not fit {codes.size} samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2

    # the Nyquist bin of an even record has no mirror
    if codes.size % 2 == 0:
        power[-1] *= 0.5

    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    return float(10.0 * np.log10(signal / rest))


def sndr(converter, samples=SINE_SAMPLES, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE, seed=0):
    """SNDR in dB of a coherent sine about mid-scale through the converter."""
    rng = np.random.default_rng(seed)
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples + 0.1
    levels = MIDSCALE + amplitude * np.sin(phase)
    return sndr_of_codes(converter.convert(levels, rng=rng), cycles)
