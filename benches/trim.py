# ============================================================================
# trim.py  segment trim from the resolved self-test errors
# ============================================================================
"""Judge the segment trim over many model converters at this corner.

The shift bench calls figures() with the model parameters of its own block
runs and the peak to peak of alpha that it measured on transistors at its
five levels; that peak to peak sets both the model's alpha step and the
trim's shift bound. Each seed draws the kit's unit mismatch and converts one
self-test record of the specification's stimulus (two bowed ramps, four hits
a code, 0.3 LSB rms added noise). The conversion form estimates the INL, the
gate passes only the segment values that the record resolves, and the
trimmed INL is judged against the dense-ramp histogram INL of the same
converter. The same seeds run with one bot8 unit missing, and with alpha
stepping by 0.05 LSB.
"""

import math
import pathlib
import sys

import model_params

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import trim, usersmile_run  # noqa: E402
from model.selftest import ROW_ALPHA_PP, ROW_NOISE  # noqa: E402

SEEDS   = 100
MISSING = "bot8"    # one unit short is about 0.75 LSB of INL
RECORD_SEED = 1_000_000   # the records' noise seeds stand apart from the mismatch seeds


def trial(converter, noise, alpha_pp, seed):
    """Largest INL before and after the trim for one record, and the segments passed."""
    record = usersmile_run(converter, 4, noise_lsb=noise, alpha_pp=alpha_pp, shape="step", seed=seed)
    segments, passed = trim.gate(record.estimate, alpha_pp)
    return trim.trimmed_error(record.reference), trim.trimmed_error(record.reference, segments), int(passed.sum())


def figures(params, measured, first, seeds=SEEDS):
    """Printed lines and figures of the trim over seeds first .. first + seeds - 1.

    measured is alpha's peak to peak on transistors (LSB); the figures are the
    shares of trim.shares at it and at the 0.05 LSB bound, and the first
    seed's largest INL before and after.
    """
    noise = math.hypot(ROW_NOISE, params["sample_noise_lsb"])
    lines, results = [], {}
    for case, missing in (("kit", None), ("missing", MISSING)):
        for label, alpha_pp in (("measured", measured), ("bound", ROW_ALPHA_PP)):
            before, after, passed = [], [], []
            for seed in range(first, first + seeds):
                converter = model_params.converter(params, seed, missing=missing)
                figure = trial(converter, noise, alpha_pp, RECORD_SEED + seed)
                before.append(figure[0])
                after.append(figure[1])
                passed.append(figure[2])
            worse, halved = trim.shares(before, after)
            results[case, label] = (worse, halved, before[0], after[0])
            lines.append(f"* trim, kit matching{'' if missing is None else ', one ' + missing + ' unit missing'}, "
                         f"alpha step {alpha_pp:.4f} LSB: {100 * worse:.0f} % worse, {100 * halved:.0f} % halved, "
                         f"mean {sum(passed) / len(passed):.1f} segment values trimmed")
    printed = {
        "trim_worse_share": results["kit", "measured"][0],
        "trim_halved_share": results["missing", "measured"][1],
        "trim_worse_share_bound": results["kit", "bound"][0],
        "trim_halved_share_bound": results["missing", "bound"][1],
        "trim_before_lsb": results["kit", "measured"][2],
        "trim_after_lsb": results["kit", "measured"][3],
    }
    return lines, printed
