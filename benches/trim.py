#!/usr/bin/env python3
# ============================================================================
# trim.py  segment trim from the resolved self-test errors
# ============================================================================
"""Judge the segment trim over many model converters at this corner.

alpha is measured on transistors at the shift bench's five levels, and its
peak to peak sets both the model's alpha step and the trim's shift bound.
The model converter comes from this run's own block runs (model_params).
Each seed draws the kit's unit mismatch and converts one self-test record of
the specification's stimulus (two bowed ramps, four hits a code, 0.3 LSB rms
added noise). The conversion form estimates the INL, the gate passes only
the segment values that the record resolves, and the trimmed INL is judged
against the dense-ramp histogram INL of the same converter. The same seeds
run with one bot8 unit missing, and with alpha stepping by 0.05 LSB.
"""

import math
import pathlib
import sys

from frontend import LEVELS_OHM, BenchError, array_weights, signoff_environment
import model_params
import shift

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import trim, usersmile_run  # noqa: E402
from model.selftest import ROW_ALPHA_PP, ROW_NOISE  # noqa: E402

SEEDS   = 100
MISSING = "bot8"    # one unit short is about 0.75 LSB of INL


def trial(converter, noise, alpha_pp, seed):
    """Largest INL before and after the trim for one record, and the segments passed."""
    record = usersmile_run(converter, 4, noise_lsb=noise, alpha_pp=alpha_pp, shape="step", seed=seed)
    segments, passed = trim.gate(record.estimate, alpha_pp)
    return trim.trimmed_error(record.reference), trim.trimmed_error(record.reference, segments), int(passed.sum())


def main():
    try:
        environment, folder = signoff_environment()
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    try:
        weights = array_weights(environment, folder)
        alphas = [shift.run_level(rntc, folder, environment, weights, 1e-5) for rntc in LEVELS_OHM]
        measured = shift.alpha_spread(alphas)
        print("* alpha at the five levels: " + " ".join(f"{alpha:.4f}" for alpha in alphas) + " LSB")

        params = model_params.measure(environment, folder, weights)
        noise = math.hypot(ROW_NOISE, params["sample_noise_lsb"])
        first = environment["seed"]
        figures = {}
        for case, missing in (("kit", None), ("missing", MISSING)):
            for label, alpha_pp in (("measured", measured), ("bound", ROW_ALPHA_PP)):
                before, after, passed = [], [], []
                for seed in range(first, first + SEEDS):
                    converter = model_params.converter(params, seed, missing=missing)
                    figure = trial(converter, noise, alpha_pp, 1_000_000 + seed)
                    before.append(figure[0])
                    after.append(figure[1])
                    passed.append(figure[2])
                worse, halved = trim.shares(before, after)
                figures[case, label] = (worse, halved, before[0], after[0])
                print(f"* kit matching{'' if missing is None else ', one ' + missing + ' unit missing'}, "
                      f"alpha step {alpha_pp:.4f} LSB: {100 * worse:.0f} % worse, {100 * halved:.0f} % halved, "
                      f"mean {sum(passed) / len(passed):.1f} segment values trimmed")
    except (BenchError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"alpha_pp_lsb = {measured:.4f}")
    print(f"worse_share = {figures['kit', 'measured'][0]:.4f}")
    print(f"halved_share = {figures['missing', 'measured'][1]:.4f}")
    print(f"worse_share_bound = {figures['kit', 'bound'][0]:.4f}")
    print(f"halved_share_bound = {figures['missing', 'bound'][1]:.4f}")
    print(f"before_lsb = {figures['kit', 'measured'][2]:.4f}")
    print(f"after_lsb = {figures['kit', 'measured'][3]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
