#!/usr/bin/env python3
# ============================================================================
# channel_post.py  conversion error and wake-up time of the channel bench
# ============================================================================
"""Read a channel bench's waveform files and print its figures.

error_lsb is the largest |code + 0.5 - x| over every code after wake-up, with
x = 1024 rntc / (rntc + 10k) for a plain code and x + 61 for a shifted one,
and rntc read from rn_probe at the code's valid edge. wake_us runs from PD
falling through VDD/2 to the valid edge of the first code from which on every
code lies within 2 LSB of its x. first_excess_lsb is the first code's error
beyond the largest error of the codes after it, and never below zero.
vcm_first_mv and vcm_slope_mv_us give vcm at the first sampling instant
(top_samp falling), against its value at the end of the record, and its
slope over 20 ns that end 5 ns before that instant.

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
NODE_COLUMNS = ["time", "xch.vcm", "xch.top_samp"]
SLOPE_WINDOW_S = 20e-9
SLOPE_GAP_S = 5e-9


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


def first_excess(errors):
    if len(errors) < 2:
        raise MeasureError("a first-code excess needs two codes")
    return max(0.0, errors[0] - max(errors[1:]))


def vcm_at_first_sample(nodes, release):
    """vcm's distance from its last value and its slope, at the first top_samp fall after release."""
    time = nodes["time"]
    swing = float(np.max(nodes["xch.top_samp"]))
    if not swing > 0.5:
        raise MeasureError("top_samp never rises")
    falls = [edge for edge in falling_edges(time, nodes["xch.top_samp"], swing / 2) if edge > release]
    if not falls:
        raise MeasureError("no sampling instant after release")
    when = falls[0]
    end = when - SLOPE_GAP_S
    if end - SLOPE_WINDOW_S < time[0]:
        raise MeasureError("sampling instant too close to the record's start")

    # The slope is taken over 20 ns that end 5 ns before the instant,
    # because fast falls at the same clock edge and kicks vcm from then on.
    vcm = nodes["xch.vcm"]
    distance = level_at(time, vcm, when) - float(vcm[-1])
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
        "first_excess_lsb": first_excess(errors),
        "codes": codes,
        "release": release,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--last-release", action="store_true")
    args = parser.parse_args(argv[1:])
    folder = pathlib.Path(args.folder)
    try:
        result = evaluate(read_wave(folder / "channel_wave.txt"), args.last_release)
        vcm_mv, slope = vcm_at_first_sample(read_wave(folder / "channel_nodes.txt", NODE_COLUMNS), result["release"])
    except MeasureError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for edge, code, shifted in result["codes"]:
        kind = "shifted" if shifted else "plain"
        print(f"* code {code:4d} {kind:7s} at {edge * 1e6:.3f} us")
    print(f"error_lsb = {result['error_lsb']:.4f}")
    print(f"wake_us = {result['wake_us']:.4f}")
    print(f"first_excess_lsb = {result['first_excess_lsb']:.4f}")
    print(f"vcm_first_mv = {vcm_mv:.3f}")
    print(f"vcm_slope_mv_us = {slope:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
