#!/usr/bin/env python3
# ============================================================================
# model_alpha.py  the model's alpha from the array and its leakage run
# ============================================================================
"""Print alpha_lsb, the model's alpha at this corner.

It is the shift group's capacitance over the mean bit unit, from an AC run of
the array netlist, plus the top-switch leakage term from its DC run; the
shift bench's model uses the same two runs.
"""

import sys

import model_params
from frontend import BenchError, array_weights, signoff_environment


def main():
    try:
        environment, folder = signoff_environment()
        weights = array_weights(environment, folder)
        alpha, leak = model_params.alpha_terms(environment, folder, weights)
    except BenchError as error:
        print(f"model_alpha: {error}", file=sys.stderr)
        return 1
    print(f"* capacitance ratio {alpha:.4f} LSB, top-switch leakage term {leak:+.5f} LSB")
    print(f"alpha_lsb = {alpha + leak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
