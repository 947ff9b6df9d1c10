#!/usr/bin/env python3
# ============================================================================
# poweron_post.py  top-plate and gboost figures of the power-on bench
# ============================================================================
"""Read poweron_wave.txt and print top_min_v and gboost_ns.

top_min_v is the lowest top-plate voltage of the whole record. gboost_ns
runs from the first rise of track after PD is released to the first instant
after it at which gboost stands 0.7 V above vin. Edges are taken at half of
VDDA at the same sample, because VDDA ramps. With --gboost-only, for the
power-down bench, which reads its own top-plate window, only gboost_ns is
printed.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

COLUMNS = ["time", "vdda", "pd", "xch.track", "xch.gboost", "vin", "xch.top"]
BOOST_V = 0.7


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
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- edges
def crossing(time, signal, start, rising):
    """Interpolated time of the first crossing of zero after start, upward or downward."""
    above = signal > 0
    if rising:
        found = np.nonzero(~above[:-1] & above[1:] & (time[1:] > start))[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > start))[0]
    if len(found) == 0:
        return None
    index = found[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def release_time(wave):
    half = wave["vdda"] / 2
    release = crossing(wave["time"], wave["pd"] - half, wave["time"][0], rising=False)
    if release is None:
        raise MeasureError("PD is never released")
    return release


def gboost_delay(wave):
    """Seconds from the first track rise after the PD release to gboost at vin + 0.7 V."""
    time = wave["time"]
    release = release_time(wave)
    track = crossing(time, wave["xch.track"] - wave["vdda"] / 2, release, rising=True)
    if track is None:
        raise MeasureError("track never rises after the PD release")
    boosted = crossing(time, wave["xch.gboost"] - wave["vin"] - BOOST_V, track, rising=True)
    if boosted is None:
        raise MeasureError(f"gboost never reaches vin + {BOOST_V} V after track rises")
    return boosted - track


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--gboost-only", action="store_true")
    args = parser.parse_args(argv[1:])
    try:
        wave = read_wave(pathlib.Path(args.folder) / "poweron_wave.txt")
        delay = gboost_delay(wave)
    except MeasureError as error:
        print(f"poweron_post: {error}", file=sys.stderr)
        return 1
    if not args.gboost_only:
        print(f"top_min_v = {float(np.min(wave['xch.top'])):.4f}")
    print(f"gboost_ns = {delay * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
