# ============================================================================
# selftest.py  USER-SMILE error against the dense-ramp histogram INL
# ============================================================================

import dataclasses

import numpy as np

from . import histogram, stimulus, usersmile
from .converter import TOP_CODE

ROW_LIMIT       = 0.3     # LSB, the specification's usersmile row
ROW_NOISE       = 0.3     # LSB rms added noise
ROW_ALPHA_PP    = 0.05    # LSB, alpha variation at its bound
ALPHA_AGREEMENT = 0.25    # LSB, the specification's model agreement on alpha
REFERENCE_HITS  = 256
WORST_SHAPES    = ("linear", "step")
FORMS           = ("conversions", "pairs")


@dataclasses.dataclass(frozen=True, eq=False)
class SelfTest:
    error:     float          # largest |estimated - histogram| INL, LSB
    code:      int            # where it is
    alpha:     float          # alpha the estimator found, LSB
    estimate:  usersmile.Estimate
    reference: np.ndarray     # histogram INL the estimate is held to


# ---------------------------------------------------------------- references
def reference_inl(converter, hits=REFERENCE_HITS):
    """Histogram INL of a dense ramp through the converter, as the estimator can see it.

    The ramp runs with the converter's noise off, so the figure measures the
    estimator and not the reference, and with its sampler error off, because
    a shift added after sampling cannot see that error (sampler_inl reports it).
    """
    quiet = converter.replace(noise_lsb=0.0, decision_noise_lsb=0.0, sampler=None)
    codes = quiet.convert(histogram.dense_ramp(hits))
    return histogram.ramp_linearity(codes).inl


def sampler_inl(converter, hits=REFERENCE_HITS):
    """INL that the sampler error alone adds to the histogram INL."""
    if converter.sampler is None:
        raise ValueError("the converter has no sampler error to report")
    quiet = converter.replace(noise_lsb=0.0, decision_noise_lsb=0.0)
    with_sampler = histogram.ramp_linearity(quiet.convert(histogram.dense_ramp(hits))).inl
    return with_sampler - reference_inl(converter, hits)


# ---------------------------------------------------------------- error figure
def compare(estimated_inl, reference):
    """Largest |estimated - reference| over codes 1..1023, both to one end-point line.

    The histogram cannot place the lower edge of code 0, so both INLs are
    referred to the line through the first and last transitions.
    """
    difference = histogram.endpoint(estimated_inl) - histogram.endpoint(reference)
    code, value = histogram.worst(difference[1:], first=1)
    return abs(value), code


def estimate(record, form="conversions", alpha=None, spacing=usersmile.KNOT_TRAVEL):
    """USER-SMILE estimate of a record in either form.

    The pair form pairs the k-th plain with the k-th shifted conversion in
    time order, which on the alternating record is the next conversion.
    """
    if form == "pairs":
        order = np.argsort(record.times, kind="stable")
        codes, flags = record.codes[order], record.shifted[order]
        return usersmile.estimate(codes[flags == 0], codes[flags == 1], alpha=alpha)
    if form == "conversions":
        return usersmile.estimate_conversions(record.codes, record.shifted, record.times, alpha, spacing)
    raise ValueError(f"estimator form {form!r} is not one of {', '.join(FORMS)}")


def usersmile_run(converter, hits, noise_lsb=ROW_NOISE, alpha_pp=ROW_ALPHA_PP, shape="linear",
                  seed=0, reference=None, alpha=None, form="conversions", record="two-ramp",
                  stimulus_name="bowed ramp", spacing=usersmile.KNOT_TRAVEL):
    """One self-test record through the converter, estimated and held to the histogram.

    noise_lsb is added to the held input of every conversion, as the row's
    added noise; the converter's own decision noise stays on top of it.
    """
    converter = converter.replace(noise_lsb=noise_lsb, alpha_pp=alpha_pp, alpha_shape=shape)
    if reference is None:
        reference = reference_inl(converter)
    rng = np.random.default_rng(seed)
    codes = stimulus.conversion_record(converter, hits, rng, record, stimulus_name)
    result = estimate(codes, form, alpha, spacing)
    error, code = compare(result.inl, reference)
    return SelfTest(error=error, code=code, alpha=result.alpha, estimate=result, reference=reference)


def usersmile_error(converter, hits, noise_lsb=ROW_NOISE, alpha_pp=ROW_ALPHA_PP, shape="linear",
                    seed=0, reference=None, **options):
    """Largest |INL_estimated - INL_histogram| over the codes, in LSB."""
    return usersmile_run(converter, hits, noise_lsb, alpha_pp, shape, seed, reference, **options).error


def usersmile_worst(converter, hits, noise_lsb=ROW_NOISE, alpha_pp=ROW_ALPHA_PP, seed=0,
                    shapes=WORST_SHAPES, **options):
    """Worse error of the alpha shapes, and the shape that gave it."""
    reference = reference_inl(converter)
    errors = [usersmile_error(converter, hits, noise_lsb, alpha_pp, shape, seed, reference, **options)
              for shape in shapes]
    index, value = histogram.worst(errors)
    return value, shapes[index]


def alpha_error(found, converter):
    """Alpha found by the estimator less alpha of the converter's capacitances."""
    return float(found - converter.alpha)


def noise_bound(result, noise_lsb, sigmas=3.0):
    """sigmas times the largest noise error of any code, Section III-B, in the result's form."""
    sigma = result.sigma(result.noise_sigma(noise_lsb), histogram.ENDPOINT)
    return sigmas * float(sigma[1:TOP_CODE].max())
