#!/usr/bin/env python3
# ============================================================================
# linearity.py  full-record DNL and SNDR of the model under mismatch
# ============================================================================
"""Print dnl_lsb and sndr_db of the model converter at this corner and seed.

The model takes every parameter from its own block runs (model_params) on
this run's header and netlist, and draws the array's unit mismatch from the
kit's MIM matching figure with SIGNOFF_SEED. The DNL comes from a dense ramp
of 256 hits a code, the SNDR from a coherent sine of 8192 samples.
"""

import pathlib
import sys

from frontend import BenchError, signoff_environment
import model_params

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import dnl, inl, sndr  # noqa: E402


def main():
    try:
        environment, folder = signoff_environment()
    except BenchError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2
    try:
        params, converter = model_params.model_converter(environment, folder)
        for line in model_params.report(params):
            print(line)
        figures = {
            "inl": inl(converter, seed=environment["seed"]),
            "dnl": dnl(converter, seed=environment["seed"]),
            "sndr": sndr(converter, seed=environment["seed"]),
        }
    except (BenchError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"* largest INL {figures['inl']:.3f} LSB, seed {environment['seed']}")
    print(f"dnl_lsb = {figures['dnl']:.4f}")
    print(f"sndr_db = {figures['sndr']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
