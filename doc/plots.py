#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet curves from a signoff run
# ============================================================================
"""Draw the datasheet's curves from the folder of a `signoff run`.

Usage: python3 doc/plots.py RUN [OUT]

RUN is build/signoff/ntcsar of a whole run (its spec/values.csv and the run
folders of the channel and shift benches). The USER-SMILE curve reruns the
model's block runs on the tt shift run's header and netlist. The PNG files
are written to OUT (default doc/) and committed with this generator.
"""

import csv
import math
import os
import pathlib
import re
import sys

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_params  # noqa: E402
from model import usersmile_run  # noqa: E402
from model.selftest import ROW_ALPHA_PP, ROW_NOISE  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLE = {"tt": "o-", "ss_cold": "s--", "ff_hot": "^:"}
CODE_LINE = re.compile(r"^\* code\s+(\d+)\s+(plain|shifted)\s+at\s+([0-9.]+) us(?:,|$)")


def values(run):
    """Figures of spec/values.csv as {row: [(where, value)]}."""
    table = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    if not table:
        raise SystemExit("plots: spec/values.csv holds no figures")
    return table


def percent(rntc):
    return 100 * rntc / (rntc + 10000.0)


# ---------------------------------------------------------------- conversion error
def conversion_error(run, out):
    table = values(run)
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    for corner in CORNERS:
        points = {}
        for row in ("convert_typical", "convert_corners"):
            for where, value in table.get(row, []):
                match = re.match(rf"^{corner} rntc=([0-9.]+)$", where)
                if match:
                    points[percent(float(match.group(1)))] = value
        if points:
            levels = sorted(points)
            axis.plot(levels, [points[level] for level in levels], STYLE[corner], label=corner)
    axis.axhline(2.5, color="grey", linewidth=0.8)
    axis.axhline(1.5, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input, percent of full scale")
    axis.set_ylabel("largest code error, LSB")
    axis.set_ylim(0, 3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("Conversion error, channel bench (extracted DAC)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "conversion_error.png")


# ---------------------------------------------------------------- wake-up
def wakeup(run, out):
    folder = run / "spec" / "channel" / "tt_rntc_10000"
    nodes = numpy.loadtxt(folder / "channel_nodes.txt", skiprows=1)
    codes = []
    for line in (folder / "post.log").read_text().splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            codes.append((float(match.group(3)), int(match.group(1)), match.group(2)))
    if not codes:
        raise SystemExit("plots: no codes in the channel run's post.log")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=110, sharex=True)
    top.plot(nodes[:, 0] * 1e6, nodes[:, 1], linewidth=0.8)
    top.set_ylabel("vcm, V")
    top.set_title("Wake-up at tt, 50 percent, PD released at 0.75 us (channel bench)", fontsize=9)
    for kind, marker in (("plain", "o"), ("shifted", "s")):
        picked = [(time, code) for time, code, what in codes if what == kind]
        bottom.plot([time for time, _ in picked], [code for _, code in picked], marker, label=kind)
    bottom.set_ylabel("DATA")
    bottom.set_xlabel("time, us")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png")


# ---------------------------------------------------------------- USER-SMILE
def usersmile(run, out, work):
    folder = (run / "spec" / "shift" / "tt").resolve()
    # ngspice starts as in the run: signoff's start-up file (one thread, its compatibility mode)
    startup = (run / "spice").resolve()
    if not (startup / ".spiceinit").is_file():
        raise SystemExit(f"plots: {startup / '.spiceinit'} is missing; give the folder of a whole signoff run")
    os.environ["SPICE_USERINIT_DIR"] = str(startup)
    environment = {"vdd": 1.8, "vref": 1.8, "temp": 27.0, "seed": 1,
                   "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice")}
    work.mkdir(parents=True, exist_ok=True)
    params, converter = model_params.model_converter(environment, work)
    noise = math.hypot(ROW_NOISE, params["sample_noise_lsb"])
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    first = True
    for hits, style in ((4, "-"), (32, "--")):
        result = usersmile_run(converter, hits, noise_lsb=noise, alpha_pp=ROW_ALPHA_PP, shape="step", seed=1)
        if first:
            axis.plot(result.reference, color="black", linewidth=0.8, label="dense-ramp histogram")
            first = False
        axis.plot(result.estimate.inl, style, linewidth=0.8,
                  label=f"conversion form, {hits} hits a code (error {result.error:.2f} LSB)")
    axis.set_xlabel("code")
    axis.set_ylabel("INL, LSB")
    axis.legend(fontsize=7)
    axis.set_title("Model converter at tt, seed 1, alpha step of 0.05 LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "usersmile_inl.png")


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    run = pathlib.Path(argv[0])
    out = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "doc"
    conversion_error(run, out)
    wakeup(run, out)
    usersmile(run, out, ROOT / "build" / "plots")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
