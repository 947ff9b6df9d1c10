#!/usr/bin/env python3
# ============================================================================
# shift.py  alpha of the shift capacitor at five input levels
# ============================================================================
"""Measure alpha, the shift in LSB, at 5 to 89 percent of full scale.

At each level one plain and one shifted conversion run through their real
trial sequences from their real previous state. The DAC is then set to the
same code R = C + 61 in both (C the plain result), with only the shift plate
different, and the top plate is read against the hold node before any
pre-load. In the plain state the DAC then steps from R to C, which moves the
top plate over the same span and in the same direction as the shift, so the
top plate's nonlinear load drops out of the ratio:

    alpha = W (Vd(R, plain) - Vd(R, shifted)) / (Vd(R, plain) - Vd(C, plain))

with Vd = V(top) - V(hold) and W the weight of the step R to C in mean LSB
units, from an AC run of the array netlist at the same corner (exactly 61 on
the schematic array).

The model then takes its parameters from its own block runs (model_params)
and gives alpha from the array's capacitances, never from the readings above;
model_diff_lsb is its largest distance from them. The model converter with
the kit's unit mismatch also runs the USER-SMILE self-test: the conversion
form on the two-ramp record at four and at 32 hits a code and on the
alternating record that the channel makes, and the pair form on the
two-ramp record beside them. Last, the segment trim runs over 100 model
converters with alpha stepping by the peak to peak measured here (trim.py).

Run by signoff as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VREF, SIGNOFF_TEMP and SIGNOFF_SEED.
"""

import argparse
import math
import pathlib
import sys

from frontend import (ALPHA_UNITS, BIAS_OHM, GROUPS, LEVELS_OHM, PERIOD, SETTLE_READ, BOOST_CHARGE,  # noqa: F401
                      TRAN_STEP, WAKE, BenchError, Timeline, block_lines, code_weight, control_lines,
                      conversion, ideal_input, parse_reads, parse_weights, sar_trials, simulate,
                      step_weight, weight_deck, array_weights, signoff_environment)
import model_params
import numpy
import trim

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import sampler_inl, usersmile_worst  # noqa: E402
from model.selftest import ROW_ALPHA_PP, ROW_NOISE  # noqa: E402

# ---------------------------------------------------------------- plan
ALPHA_SANITY = (55.0, 67.0)
READS = ["plain", "step", "shifted"]
SELFTESTS = [
    ("usersmile_error_lsb",       4,  {"form": "conversions", "record": "two-ramp"}),
    ("usersmile_error_32_lsb",    32, {"form": "conversions", "record": "two-ramp"}),
    ("usersmile_alternating_lsb", 4,  {"form": "conversions", "record": "alternating"}),
    ("usersmile_pairs_lsb",       4,  {"form": "pairs", "record": "two-ramp"}),
]


def read_code(x):
    """Code R at which both conversions are read: the plain result plus 61."""
    return sar_trials(x)[1] + ALPHA_UNITS


def plan(rntc):
    """Control timeline, read times and stop time for one level."""
    x = ideal_input(rntc)
    code = sar_trials(x)[1]
    high = read_code(x)
    if high > 1023:
        raise BenchError(f"level {x:.1f} LSB leaves no room for the read code")
    timeline = Timeline()
    timeline.set(0.0, "fast", 1)
    timeline.set(0.0, "drv_en", 1)

    # The operating point is taken with top_samp low, so that the top switch's
    # boost capacitor starts charged, as it is after any conversion.
    timeline.set(BOOST_CHARGE, "top_samp", 1)
    timeline.set_code(0.0, code)
    timeline.set(WAKE - PERIOD, "fast", 0)
    reads = {}

    # plain: read at R, then step to C in the same state
    end, plain = conversion(timeline, WAKE, x, False, code)
    timeline.set_code(end, high)
    reads["plain"] = end + SETTLE_READ
    timeline.set_code(reads["plain"] + PERIOD / 2, code)
    reads["step"] = reads["plain"] + PERIOD / 2 + SETTLE_READ
    start = reads["step"] + PERIOD

    # shifted: read at R
    end, _ = conversion(timeline, start, x, True, plain)
    timeline.set_code(end, high)
    reads["shifted"] = end + SETTLE_READ
    return timeline, reads, reads["shifted"] + PERIOD / 2


# ---------------------------------------------------------------- deck
def deck(rntc, vdd, vref, header, netlist, reltol):
    timeline, reads, stop = plan(rntc)
    lines = [
        f"shift bench, rntc = {rntc} Ohm",
        f".include {header}",
        f".include {netlist}",
        f".options reltol={reltol} vntol=1e-7",
        "",
        "* supplies, reference and sensor",
        "vdda vdda 0 {vdd}",
        "vrefs vref_s 0 {vref}",
        "rref vref_s vref 1",
        "cref vref 0 1u",
        f"rbias vref vin {BIAS_OHM}",
        f"rntc vin 0 {rntc}",
        "cntc vin 0 10n",
        f".ic v(vin)={vref * rntc / (rntc + BIAS_OHM)}",
        "",
    ] + control_lines(timeline, vdd) + [""] + block_lines() + [
        "",
        f".tran {TRAN_STEP:g} {stop:.6e}",
    ]
    for name, when in reads.items():
        lines.append(f".meas tran read_{name} find par('v(top)-v(hold)') at={when:.6e}")
    lines += [".end", ""]
    return "\n".join(lines)


def alpha_lsb(reads, step_units):
    step = reads["plain"] - reads["step"]
    if not step > 0:
        raise BenchError(f"top-plate step {step:.4g} V is not positive")
    return step_units * (reads["plain"] - reads["shifted"]) / step



def alpha_spread(alphas):
    values = list(alphas)
    if len(values) < 2:
        raise BenchError("fewer than two levels")
    return max(values) - min(values)



def run_level(rntc, folder, environment, weights, reltol):
    x = ideal_input(rntc)
    name = f"level_{int(round(100 * x / 1024)):02d}"
    path = folder / f"{name}.sp"
    path.write_text(deck(rntc, environment["vdd"], environment["vref"],
                         environment["header"], environment["netlist"], reltol))
    reads = parse_reads(simulate(path), READS)
    high = read_code(x)
    return alpha_lsb(reads, step_weight(weights, high, high - ALPHA_UNITS))


def model_difference(model_alphas, bench_alphas):
    """Largest absolute difference of model and transistor alpha over the levels."""
    model_alphas, bench_alphas = list(model_alphas), list(bench_alphas)
    if not model_alphas or len(model_alphas) != len(bench_alphas):
        raise BenchError("model and bench alphas do not pair up")
    return max(abs(model - bench) for model, bench in zip(model_alphas, bench_alphas))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", type=float, default=1e-5)
    args = parser.parse_args(argv)
    try:
        environment, folder = signoff_environment()
    except BenchError as error:
        print(f"shift: {error}", file=sys.stderr)
        return 2
    try:
        weights = array_weights(environment, folder)

        # transistors
        alphas = []
        for rntc in LEVELS_OHM:
            alpha = run_level(rntc, folder, environment, weights, args.reltol)
            percent = 100 * ideal_input(rntc) / 1024
            print(f"* alpha at {percent:4.1f} percent: {alpha:.4f} LSB")
            alphas.append(alpha)
        mean = sum(alphas) / len(alphas)
        if not ALPHA_SANITY[0] < mean < ALPHA_SANITY[1]:
            raise BenchError(f"mean alpha {mean:.3f} LSB is no shift of 61 units")

        # model, from its own block runs
        params = model_params.measure(environment, folder, weights)
        for line in model_params.report(params):
            print(line)
        difference = model_difference([params["alpha"]] * len(alphas), alphas)

        # self-test: the row's record, 32 hits a code, the channel's own record, the pair form
        converter = model_params.converter(params, environment["seed"])
        noise = math.hypot(ROW_NOISE, params["sample_noise_lsb"])
        selftests = {}
        for name, hits, options in SELFTESTS:
            selftests[name] = usersmile_worst(converter, hits, noise_lsb=noise, alpha_pp=ROW_ALPHA_PP,
                                              seed=environment["seed"], **options)
            print(f"* USER-SMILE {name}: worst shape {selftests[name][1]}")
        bow = sampler_inl(converter)
        print(f"* sampler INL {numpy.abs(bow).max():.3f} LSB, which the self-test cannot see")

        # segment trim over 100 model converters, alpha stepping by its measured spread
        trim_lines, trims = trim.figures(params, alpha_spread(alphas), environment["seed"])
        for line in trim_lines:
            print(line)
    except (BenchError, ValueError) as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    print(f"alpha_mean_lsb = {mean:.4f}")
    print(f"alpha_pp_lsb = {alpha_spread(alphas):.4f}")
    print(f"model_diff_lsb = {difference:.4f}")
    for name, _, _ in SELFTESTS:
        print(f"{name} = {selftests[name][0]:.4f}")
    for name, value in trims.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
