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

Run by signoff as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VREF, and prints alpha at each level,
alpha_mean_lsb and alpha_pp_lsb.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

# ---------------------------------------------------------------- plan
LEVELS_OHM = [526.3, 3699.0, 10000.0, 27040.0, 80910.0]
BIAS_OHM = 10000.0
ALPHA_UNITS = 61
PERIOD = 125e-9
EDGE = 1e-9
WAKE = 1.0e-6
SETTLE_READ = 100e-9
BOOST_CHARGE = 20e-9
AC_HZ = 1e6
GROUPS = [f"bot{bit}" for bit in reversed(range(10))] + ["botd", "bots"]
ALPHA_SANITY = (55.0, 67.0)
SIGNALS = ["pd", "fast", "track", "drv_en", "top_samp", "shift_dn"] + [f"dac{bit}" for bit in reversed(range(10))]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- conversion
def sar_trials(x):
    """Trial codes of an ideal 10-bit SAR on input x (in LSB), and its result."""
    code = 0
    trials = []
    for bit in reversed(range(10)):
        trial = code | (1 << bit)
        trials.append(trial)
        if x >= trial:
            code = trial
    return trials, code


def ideal_input(rntc):
    return 1024 * rntc / (rntc + BIAS_OHM)


class Timeline:
    """Logic levels of the control signals, as events in time."""

    def __init__(self):
        self.events = {name: [(0.0, 0)] for name in SIGNALS}

    def set(self, when, name, level):
        self.events[name].append((when, 1 if level else 0))

    def set_code(self, when, code):
        for bit in range(10):
            self.set(when, f"dac{bit}", (code >> bit) & 1)

    def level(self, name, when):
        value = 0
        for time, level in self.events[name]:
            if time <= when:
                value = level
        return value

    def pwl(self, name, vdd):
        latest = {}
        for time, level in self.events[name]:
            latest[time] = level
        points = []
        current = None
        for time, level in sorted(latest.items()):
            if current is None:
                points.append((0.0, level))
            elif level != current:
                points.append((time, current))
                points.append((time + EDGE, level))
            current = level
        return " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points)


def conversion(timeline, start, x, shifted, preload):
    """One conversion from cycle 0 at start; returns (end of the b0 trial, result)."""
    half = PERIOD / 2
    timeline.set_code(start, preload)
    timeline.set(start, "shift_dn", 0)
    timeline.set(start + half, "drv_en", 0)
    timeline.set(start + half, "top_samp", 1)
    timeline.set(start + PERIOD, "track", 1)
    timeline.set(start + 5 * PERIOD, "top_samp", 0)
    timeline.set(start + 5 * PERIOD + half, "track", 0)
    trials, result = sar_trials(x + (ALPHA_UNITS if shifted else 0))
    timeline.set(start + 6 * PERIOD, "drv_en", 1)
    timeline.set(start + 6 * PERIOD, "shift_dn", shifted)
    for index, trial in enumerate(trials):
        timeline.set_code(start + (6 + index) * PERIOD, trial)
    return start + 16 * PERIOD, result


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
        "* At ff_hot the operating point can find the bootstrap half on, with",
        "* gboost at 0.53 V, which draws about 14 uA from vin until the first",
        "* tracking. gi starts at VSS, as every conversion leaves it.",
        ".ic v(xboot.gi)=0",
        "",
        "* control, through transistor buffers",
    ]
    for name in SIGNALS:
        lines.append(f"vs_{name} {name}_s 0 pwl({timeline.pwl(name, vdd)})")
        lines.append(f"xb_{name} vdda 0 {name}_s {name} ctrl_buf")
    bits = " ".join(f"dac{bit}" for bit in reversed(range(10)))
    plates = " ".join(f"bot{bit}" for bit in reversed(range(10)))
    lines += [
        "",
        "* blocks",
        "xbias vdda 0 pd nbias bias",
        "xvcm vdda 0 pd fast vcm vcm",
        "xboot vdda 0 vin track gboost bootstrap",
        f"xdrv vdda 0 vref vin gboost track drv_en {bits} shift_dn pd {plates} botd bots cdac_drivers",
        f"xarray top {plates} botd bots cdac_array",
        "xtopsw vdda 0 vcm top hold top_samp topsw",
        "xpre vdda 0 pd nbias top hold outp outn preamp",
        "cw_top top 0 30f",
        "cw_hold hold 0 30f",
        "",
        f".tran 0.5n {stop:.6e}",
    ]
    for name, when in reads.items():
        lines.append(f".meas tran read_{name} find par('v(top)-v(hold)') at={when:.6e}")
    lines += [".end", ""]
    return "\n".join(lines)


MEASURE = re.compile(r"^\s*(read_\w+)\s*=\s*([-+0-9.eE]+)")
WEIGHT = re.compile(r"^\s*weight_(\w+)\s*=\s*([-+0-9.eE]+)")


def parse_reads(text):
    reads = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            reads[match.group(1)[5:]] = float(match.group(2))
    missing = {"plain", "step", "shifted"} - reads.keys()
    if missing:
        raise BenchError(f"measures missing: {' '.join(sorted(missing))}")
    return reads


def alpha_lsb(reads, step_units):
    step = reads["plain"] - reads["step"]
    if not step > 0:
        raise BenchError(f"top-plate step {step:.4g} V is not positive")
    return step_units * (reads["plain"] - reads["shifted"]) / step


# ---------------------------------------------------------------- group weights
def weight_deck(header, netlist):
    """AC deck of the array alone: each group driven in turn, top held at ground."""
    plates = " ".join(GROUPS)
    lines = [
        "array group weights",
        f".include {header}",
        f".include {netlist}",
        "vtop top 0 0",
    ]
    lines += [f"vg_{group} {group} 0 dc 0 ac 0" for group in GROUPS]
    lines += [f"xarray top {plates} cdac_array", ".control"]
    for group in GROUPS:
        lines += [
            f"alter @vg_{group}[acmag] = 1",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            f"let weight = abs(imag(i(vtop))) / (2 * pi * {AC_HZ:g})",
            f'echo "weight_{group} = $&weight"',
            f"alter @vg_{group}[acmag] = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_weights(text):
    weights = {}
    for line in text.splitlines():
        match = WEIGHT.match(line)
        if match:
            weights[match.group(1)] = float(match.group(2))
    missing = set(GROUPS) - weights.keys()
    if missing:
        raise BenchError(f"group weights missing: {' '.join(sorted(missing))}")
    if not all(value > 0 for value in weights.values()):
        raise BenchError("a group weight is not positive")
    return weights


def step_weight(weights, high, low):
    """Charge of the DAC step from code high to code low, in mean LSB units."""
    unit = sum(weights[f"bot{bit}"] for bit in range(10)) / 1023
    moved = 0.0
    for bit in range(10):
        change = ((high >> bit) & 1) - ((low >> bit) & 1)
        moved += change * weights[f"bot{bit}"]
    return moved / unit


def alpha_spread(alphas):
    values = list(alphas)
    if len(values) < 2:
        raise BenchError("fewer than two levels")
    return max(values) - min(values)


# ---------------------------------------------------------------- run
def simulate(path):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise BenchError(f"ngspice failed on {path.name}, see {path.with_suffix('.log').name}")
    return result.stdout


def run_level(rntc, folder, environment, weights, reltol):
    x = ideal_input(rntc)
    name = f"level_{int(round(100 * x / 1024)):02d}"
    path = folder / f"{name}.sp"
    path.write_text(deck(rntc, environment["vdd"], environment["vref"],
                         environment["header"], environment["netlist"], reltol))
    reads = parse_reads(simulate(path))
    high = read_code(x)
    return alpha_lsb(reads, step_weight(weights, high, high - ALPHA_UNITS))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", type=float, default=1e-5)
    args = parser.parse_args(argv)
    try:
        environment = {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"shift: environment incomplete ({error})", file=sys.stderr)
        return 2
    try:
        path = folder / "weights.sp"
        path.write_text(weight_deck(environment["header"], environment["netlist"]))
        weights = parse_weights(simulate(path))
        alphas = []
        for rntc in LEVELS_OHM:
            alpha = run_level(rntc, folder, environment, weights, args.reltol)
            percent = 100 * ideal_input(rntc) / 1024
            print(f"* alpha at {percent:4.1f} percent: {alpha:.4f} LSB")
            alphas.append(alpha)
        mean = sum(alphas) / len(alphas)
        if not ALPHA_SANITY[0] < mean < ALPHA_SANITY[1]:
            raise BenchError(f"mean alpha {mean:.3f} LSB is no shift of 61 units")
    except BenchError as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    print(f"alpha_mean_lsb = {mean:.4f}")
    print(f"alpha_pp_lsb = {alpha_spread(alphas):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
