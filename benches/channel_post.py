#!/usr/bin/env python3
# ============================================================================
# channel_post.py  conversion error and wake-up time of the channel bench
# ============================================================================
"""Read a channel bench's waveform files and print its figures.

error_lsb is the largest |code + 0.5 - x| over every code after wake-up, with
x = 1024 rntc / (rntc + 10k) for a plain code and x + 61 for a shifted one,
and rntc read from rn_probe at the code's valid edge. wake_us runs from PD
falling through VDD/2 to the valid edge of the first code from which on every
code lies within 2 LSB of its x.

first_excess_lsb is unquantised. Each conversion's input is estimated as its
last trial code less the top plate's residue against hold, V(top) - V(hold)
2 ns before the b0 decision, over the top plate's step per LSB. That step is
the slope of the residues against the trial codes of b4 to b0, read in the
same conversion. first_excess_lsb is the largest distance of the first
conversion's estimate (a plain one) from that of a later plain conversion at
the same rntc.

vcm_first_mv is vcm at the first sampling instant (top_samp falling) against
vcm at the last sampling instant of the record, and vcm_slope_mv_us its slope
over 20 ns that end 5 ns before the first instant.

With --last-release the figures count from the last of several releases.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

BIAS_OHM = 10000.0
FULL_SCALE = 1024
ALPHA_UNITS = 61
SETTLED_LSB = 2.0
READ_DELAY_S = 60e-9
BITS = [f"d{bit}" for bit in reversed(range(10))]
COLUMNS = ["time", *BITS, "shifted", "valid", "pd", "rn_probe", "vdda"]
NODE_COLUMNS = ["time", "xch.vcm", "xch.top_samp", "xch.top", "xch.hold", "xch.cmp_clk"]
SLOPE_WINDOW_S = 20e-9
SLOPE_GAP_S = 5e-9
TRIALS = 10
STEP_TRIALS = 5
RESIDUE_GAP_S = 2e-9


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_wave(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns[1:] if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {' '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number") from None
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    wave = {name: table[:, index] for index, name in enumerate(names)}
    wave["time"] = table[:, 0]
    return wave


def rising_edges(time, signal, level):
    above = signal > level
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return time[starts]


def falling_edges(time, signal, level):
    above = signal > level
    starts = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    return time[starts]


def rising_crossings(time, signal, level):
    """Interpolated times at which signal rises through level."""
    above = signal > level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = signal[starts], signal[starts + 1]
    return time[starts] + (level - before) / (after - before) * (time[starts + 1] - time[starts])


def level_at(time, signal, when):
    return float(np.interp(when, time, signal))


# ---------------------------------------------------------------- codes
def read_codes(wave):
    """(valid edge time, code, shifted) for every valid pulse."""
    time = wave["time"]
    vdd = float(np.median(wave["vdda"]))
    half = vdd / 2
    codes = []
    for edge in rising_edges(time, wave["valid"], half):
        when = edge + READ_DELAY_S
        if when > time[-1]:
            raise MeasureError(f"record ends inside the valid pulse at {edge:.4g} s")
        levels = [level_at(time, wave[name], when) for name in BITS + ["shifted"]]
        for name, level in zip(BITS + ["shifted"], levels):
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasureError(f"{name} undecided ({level:.3f} V) at {when:.4g} s")
        bits = [level > half for level in levels]
        code = sum(1 << (9 - index) for index, bit in enumerate(bits[:10]) if bit)
        codes.append((edge, code, bits[10]))
    return codes


def ideal_input(rntc):
    return FULL_SCALE * rntc / (rntc + BIAS_OHM)


def code_errors(codes, wave):
    errors = []
    for edge, code, shifted in codes:
        rntc = level_at(wave["time"], wave["rn_probe"], edge)
        if not rntc > 0:
            raise MeasureError(f"rn_probe holds no resistance at {edge:.4g} s")
        x = ideal_input(rntc) + (ALPHA_UNITS if shifted else 0)
        errors.append(abs(code + 0.5 - x))
    return errors


# ---------------------------------------------------------------- residues
def trial_codes(code):
    """DAC code of each trial, b9 first, of a conversion that ended at code."""
    return [((code >> (bit + 1)) << (bit + 1)) | (1 << bit) for bit in reversed(range(TRIALS))]


def trial_residues(nodes, codes, release):
    """V(top) - V(hold) just before each of the ten decisions of every code."""
    time = nodes["time"]
    clock = nodes["xch.cmp_clk"]
    swing = float(np.max(clock))
    if not swing > 0.5:
        raise MeasureError("cmp_clk never rises")
    decisions = rising_crossings(time, clock, swing / 2)
    residue = nodes["xch.top"] - nodes["xch.hold"]
    result = []
    start = release
    for edge, code, _ in codes:
        inside = decisions[(decisions > start) & (decisions < edge)]
        if len(inside) != TRIALS:
            raise MeasureError(f"{len(inside)} decisions before the code at {edge:.4g} s, expected {TRIALS}")
        if inside[0] - RESIDUE_GAP_S < time[0]:
            raise MeasureError("decision too close to the record's start")
        result.append(np.interp(inside - RESIDUE_GAP_S, time, residue))
        start = edge
    return result


def input_estimate(code, residues):
    """Unquantised input in LSB, and the top plate's step per LSB in volts."""
    if len(residues) != TRIALS or not np.all(np.isfinite(residues)):
        raise MeasureError(f"expected {TRIALS} residues, got {residues!r}")
    trials = np.array(trial_codes(code)[-STEP_TRIALS:], dtype=float)
    values = np.asarray(residues[-STEP_TRIALS:], dtype=float)
    step = float(np.polyfit(trials, values, 1)[0])

    # A plain trial above the input lifts the top plate, so the step must be
    # positive; a negative one means top and hold were read the other way.
    if not step > 0:
        raise MeasureError(f"top-plate step of {step:.4g} V per LSB, expected above zero")
    return trials[-1] - values[-1] / step, step


def first_excess(inputs, shifted, rntc):
    """Largest distance of the first conversion's input from a later plain one's."""
    if len(inputs) < 2:
        raise MeasureError("a first-code excess needs two codes")
    if shifted[0]:
        raise MeasureError("the first conversion after wake-up is shifted, expected plain")
    later = [index for index in range(1, len(inputs)) if not shifted[index]]
    if not later:
        raise MeasureError("no later plain conversion to compare the first with")
    distances = []
    for index in later:
        if not np.isclose(rntc[index], rntc[0], rtol=1e-9):
            raise MeasureError(f"rntc moved from {rntc[0]:.6g} to {rntc[index]:.6g} after the first code")
        distances.append(abs(inputs[0] - inputs[index]))
    return max(distances)


def vcm_at_first_sample(nodes, release):
    """vcm's distance from its value at the last sampling instant, and its slope, at the first after release."""
    time = nodes["time"]
    swing = float(np.max(nodes["xch.top_samp"]))
    if not swing > 0.5:
        raise MeasureError("top_samp never rises")
    falls = [edge for edge in falling_edges(time, nodes["xch.top_samp"], swing / 2) if edge > release]
    if len(falls) < 2:
        raise MeasureError(f"{len(falls)} sampling instants after release, expected two or more")
    when = falls[0]
    end = when - SLOPE_GAP_S
    if end - SLOPE_WINDOW_S < time[0]:
        raise MeasureError("sampling instant too close to the record's start")

    # The slope is taken over 20 ns that end 5 ns before the instant,
    # because fast falls at the same clock edge and kicks vcm from then on.
    vcm = nodes["xch.vcm"]
    distance = level_at(time, vcm, when) - level_at(time, vcm, falls[-1])
    slope = (level_at(time, vcm, end) - level_at(time, vcm, end - SLOPE_WINDOW_S)) / SLOPE_WINDOW_S
    return distance * 1e3, slope * 1e-3


# ---------------------------------------------------------------- figures
def release_time(wave, last_release=False):
    vdd = float(np.median(wave["vdda"]))
    releases = falling_edges(wave["time"], wave["pd"], vdd / 2)
    if len(releases) == 0 or (len(releases) > 1 and not last_release):
        raise MeasureError(f"expected one PD release, found {len(releases)}")
    return releases[-1]


def evaluate(wave, last_release=False):
    time = wave["time"]
    release = release_time(wave, last_release)
    codes = [entry for entry in read_codes(wave) if entry[0] > release]
    if len(codes) < 2:
        raise MeasureError(f"only {len(codes)} codes after release")
    errors = code_errors(codes, wave)
    settled = None
    for index in range(len(errors)):
        if all(error <= SETTLED_LSB for error in errors[index:]):
            settled = index
            break
    wake_us = (codes[settled][0] - release) * 1e6 if settled is not None else (time[-1] - release) * 1e6
    return {
        "error_lsb": max(errors),
        "wake_us": wake_us,
        "codes": codes,
        "rntc": [level_at(time, wave["rn_probe"], edge) for edge, _, _ in codes],
        "release": release,
    }


def evaluate_first(result, nodes):
    """Input estimate of every code, the first code's excess and vcm at the first sample."""
    codes = result["codes"]
    residues = trial_residues(nodes, codes, result["release"])
    estimates = [input_estimate(code, values) for (_, code, _), values in zip(codes, residues)]
    inputs = [value for value, _ in estimates]
    excess = first_excess(inputs, [shifted for _, _, shifted in codes], result["rntc"])
    vcm_mv, slope = vcm_at_first_sample(nodes, result["release"])
    return {
        "estimates": estimates,
        "first_excess_lsb": excess,
        "vcm_first_mv": vcm_mv,
        "vcm_slope_mv_us": slope,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--last-release", action="store_true")
    args = parser.parse_args(argv[1:])
    folder = pathlib.Path(args.folder)
    try:
        result = evaluate(read_wave(folder / "channel_wave.txt"), args.last_release)
        first = evaluate_first(result, read_wave(folder / "channel_nodes.txt", NODE_COLUMNS))
    except MeasureError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for (edge, code, shifted), (value, step) in zip(result["codes"], first["estimates"]):
        kind = "shifted" if shifted else "plain"
        print(f"* code {code:4d} {kind:7s} at {edge * 1e6:.3f} us, input {value:9.4f} LSB, step {step * 1e3:.4f} mV")
    print(f"error_lsb = {result['error_lsb']:.4f}")
    print(f"wake_us = {result['wake_us']:.4f}")
    print(f"first_excess_lsb = {first['first_excess_lsb']:.4f}")
    print(f"vcm_first_mv = {first['vcm_first_mv']:.3f}")
    print(f"vcm_slope_mv_us = {first['vcm_slope_mv_us']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
