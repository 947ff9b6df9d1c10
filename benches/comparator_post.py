#!/usr/bin/env python3
# ============================================================================
# comparator_post.py  preamplifier tail headroom from node voltages
# ============================================================================
"""Print tail_vdsat_v and tail_margin_v of the comparator bench.

The deck prints tail_v, the lower of the tail node's voltages at the two
0.5 LSB decision edges, and preamp_ua, the preamplifier's supply current
while sampling. The tail is ten mirror units of W = 1 um and L = 2 um with
their sources on VSS, so each unit carries preamp_ua / 10 per um. Its
saturation voltage comes from the project's sizing table of nfet_01v8 at the
run's corner (L = 2 um, VSB = 0), interpolated in log current density. An
extraction renumbers the devices, so the bench reads no @m probe.
"""

import argparse
import math
import os
import pathlib
import sys

from frontend import BenchError
import model_params

ROOT = pathlib.Path(__file__).resolve().parents[1]
TAIL_UNITS = 10
TAIL_WIDTH_UM = 1.0
TAIL_LENGTH_UM = 2.0


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def read_figures(text, names):
    """The run's figures, parsed as the model's block runs parse theirs."""
    try:
        return model_params.figures(text, names)
    except BenchError as error:
        raise MeasureError(str(error)) from None


def read_table(path, length_um=TAIL_LENGTH_UM, vsb_v=0.0):
    """(current density A/um, vdsat V) pairs of one L and VSB, current rising."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no sizing table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split(",")
    try:
        columns = [header.index(name) for name in ("L_um", "vsb_v", "id_per_w_a_um", "vdsat_v")]
    except ValueError:
        raise MeasureError(f"{path} lacks a column of L_um, vsb_v, id_per_w_a_um, vdsat_v") from None
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            length, vsb, density, vdsat = (float(fields[column]) for column in columns)
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: line {number} is unreadable") from None
        if abs(length - length_um) < 1e-9 and abs(vsb - vsb_v) < 1e-9 and density > 0:
            points.append((density, vdsat))
    if len(points) < 2:
        raise MeasureError(f"{path} has no sweep at L = {length_um} um, VSB = {vsb_v} V")
    points.sort()
    return points


# ---------------------------------------------------------------- headroom
def vdsat_at(points, density):
    """vdsat at a current density, linear in log density between the table's points."""
    if not density > 0:
        raise MeasureError(f"tail current density {density:.3g} A/um is not positive")
    if not points[0][0] <= density <= points[-1][0]:
        raise MeasureError(f"tail current density {density:.3g} A/um lies outside the table")
    for (low, low_v), (high, high_v) in zip(points, points[1:]):
        if low <= density <= high:
            if high == low:
                return low_v
            share = (math.log(density) - math.log(low)) / (math.log(high) - math.log(low))
            return low_v + share * (high_v - low_v)
    raise MeasureError("tail current density not bracketed")


def tail_margin(tail_v, preamp_ua, points):
    density = preamp_ua * 1e-6 / (TAIL_UNITS * TAIL_WIDTH_UM)
    vdsat = vdsat_at(points, density)
    return vdsat, tail_v - vdsat


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv[1:])
    try:
        if not args.corner:
            raise MeasureError("no corner given (SIGNOFF_CORNER)")
        log = pathlib.Path(args.folder) / "run.log"
        if not log.is_file():
            raise MeasureError(f"no run log {log}")
        figures = read_figures(log.read_text(), ["tail_v", "preamp_ua"])
        points = read_table(ROOT / "tables" / f"gmid_nfet_01v8_{args.corner}.csv")
        vdsat, margin = tail_margin(figures["tail_v"], figures["preamp_ua"], points)
    except MeasureError as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    print(f"tail_vdsat_v = {vdsat:.4f}")
    print(f"tail_margin_v = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
