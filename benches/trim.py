#!/usr/bin/env python3
# ============================================================================
# trim.py  bit-weight trim searched from the self-test's INL
# ============================================================================
"""Search a digital trim of the bit weights from the INL that USER-SMILE finds.

The model converter comes from this run's own block runs (model_params), with
the kit's unit mismatch drawn from SIGNOFF_SEED. One self-test record of the
specification's stimulus (four hits a code, 0.3 LSB rms added noise, alpha
stepping by 0.05 LSB) gives the estimated INL. The search then fits a trim of
each bit weight in steps of 1/16 LSB to that estimate alone, and the trim is
judged against the dense-ramp histogram INL of the same converter.
"""

import math
import pathlib
import sys

from frontend import BenchError, signoff_environment
import model_params

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import trim, usersmile_run  # noqa: E402
from model.selftest import ROW_ALPHA_PP, ROW_NOISE  # noqa: E402


def main():
    try:
        environment, folder = signoff_environment()
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    try:
        params, converter = model_params.model_converter(environment, folder)
        noise = math.hypot(ROW_NOISE, params["sample_noise_lsb"])
        record = usersmile_run(converter, 4, noise_lsb=noise, alpha_pp=ROW_ALPHA_PP, shape="step",
                               seed=environment["seed"])
        counts, fitted = trim.search(record.estimate.inl)
        before = trim.trimmed_error(record.reference, [0] * 10)
        after = trim.trimmed_error(record.reference, counts)
    except (BenchError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("* trim counts of 1/16 LSB, bot9 to bot0: " + " ".join(f"{count:+d}" for count in counts))
    print(f"* largest residue against the estimated INL {fitted:.3f} LSB")
    print(f"before_lsb = {before:.4f}")
    print(f"after_lsb = {after:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
