#!/usr/bin/env python3
# ============================================================================
# channel_post.py  conversion error and wake-up time of the channel bench
# ============================================================================
"""Read the channel bench's waveform file and print error_lsb and wake_us.

error_lsb is the largest |code + 0.5 - x| over every code after wake-up, with
x = 1024 rntc / (rntc + 10k) for a plain code and x + 61 for a shifted one.
wake_us runs from PD falling through VDD/2 to the valid edge of the first code
from which on every code lies within 2 LSB of its x.
"""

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


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in COLUMNS[1:] if name not in names]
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


def code_errors(codes, rntc):
    x = ideal_input(rntc)
    return [abs(code + 0.5 - (x + ALPHA_UNITS if shifted else x)) for _, code, shifted in codes]


# ---------------------------------------------------------------- figures
def evaluate(wave):
    time = wave["time"]
    vdd = float(np.median(wave["vdda"]))
    releases = falling_edges(time, wave["pd"], vdd / 2)
    if len(releases) != 1:
        raise MeasureError(f"expected one PD release, found {len(releases)}")
    release = releases[0]
    rntc = float(np.median(wave["rn_probe"]))
    if not rntc > 0:
        raise MeasureError("rn_probe holds no resistance")
    codes = [entry for entry in read_codes(wave) if entry[0] > release]
    if len(codes) < 2:
        raise MeasureError(f"only {len(codes)} codes after release")
    errors = code_errors(codes, rntc)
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
        "rntc": rntc,
    }


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = evaluate(read_wave(folder / "channel_wave.txt"))
    except MeasureError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for edge, code, shifted in result["codes"]:
        kind = "shifted" if shifted else "plain"
        print(f"* code {code:4d} {kind:7s} at {edge * 1e6:.3f} us")
    print(f"error_lsb = {result['error_lsb']:.4f}")
    print(f"wake_us = {result['wake_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
