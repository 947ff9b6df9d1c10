#!/usr/bin/env python3
# ============================================================================
# matching.py  centroids and capacitance balance of drawn pairs
# ============================================================================
"""Print how well the drawn comparator cells keep their matched groups alike.

ngspice draws mismatch without regard to placement, so the placement is read
from the drawing. Magic flattens and extracts the cell's GDS; every device of
the .ext file has a location, a kind and its terminal nets. A group side is
picked by the net on the device's gate or on its source or drain (MOS), or
by a resistor chain that reaches the net (through any net but the rails),
so dummies, whose gates or ends sit on a rail, fall out. The figure of a
group is the distance between the centroids of its two sides in um, or for
a pair drawn mirrored about a vertical axis, between one side's centroid
and the other's mirror image.

The balance of a pair of nets is read from the extracted netlist that the
other checks simulate (SIGNOFF_NETLIST): the sum of the capacitors on each
net, less those between the two, and the difference in percent of their
mean.

Run by signoff as a command bench, once per corner: the drawing does not
change with the corner, and the extraction's capacitance does not either.
"""

import argparse
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys

MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- extraction
def extract(gds, cell, folder):
    """Flatten and extract cell from gds with Magic; the text of its .ext file."""
    gds, folder = pathlib.Path(gds).resolve(), pathlib.Path(folder)
    if not gds.is_file():
        raise MeasureError(f"no layout {gds}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}_flat"
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        f"gds read {shlex.quote(str(gds))}",
        f"load {cell}",
        "select top cell",
        f"flatten {flat}",
        f"load {flat}",
        "extract no all",
        "extract all",
        "quit -noprompt",
    ]) + "\n")
    path = folder / f"{flat}.ext"
    path.unlink(missing_ok=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{root}/{MAGIC_RC}", script.name],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if not path.is_file():
        raise MeasureError(f"Magic wrote no {path.name}, see extract.log")
    return path.read_text()


def parse_ext(text):
    """Devices of a flat .ext file as dicts of kind, model, x and y in um, and terminal nets."""
    unit = None
    devices = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("scale "):
            fields = line.split()
            try:
                unit = float(fields[3]) * 1e-8
            except (IndexError, ValueError):
                raise MeasureError(f"line {number}: unreadable scale") from None
        elif line.startswith("device "):
            if unit is None:
                raise MeasureError(f"line {number}: a device before the scale line")
            try:
                words = shlex.split(line)
                xl, yl, xh, yh = (float(word) for word in words[3:7])
            except ValueError:
                raise MeasureError(f"line {number}: unreadable device") from None
            quoted = re.findall(r'"([^"]*)"', line)
            if len(quoted) < 3:
                raise MeasureError(f"line {number}: a device with fewer than two terminals")
            # Magic gives the lower left corner of the gate (or body); the centre
            # follows from its size across and along, for the upright gates and
            # bars drawn here
            sizes = {name: float(size) for name, size in re.findall(r"\b([lw])=([0-9.]+)", line)}
            if words[1] == "rsubckt":
                across, along = 0.0, sizes.get("l", 0.0)
            elif words[1] == "csubckt":
                across, along = sizes.get("w", 0.0), sizes.get("l", 0.0)
            else:
                across, along = sizes.get("l", 0.0), sizes.get("w", 0.0)
            devices.append({"kind": words[1], "model": words[2], "x": unit * (xl + across / 2),
                            "y": unit * (yl + along / 2), "terminals": quoted[1:]})
    if unit is None:
        raise MeasureError("the .ext file has no scale line")
    if not devices:
        raise MeasureError("the .ext file holds no device")
    return devices


# ---------------------------------------------------------------- groups
RAILS = ("VDDA", "VSS")


def side(devices, model, net, by, rails=RAILS):
    """Devices of one side: MOS whose gate is net (gate) or whose source or drain is (terminal),
    or a resistor chain that reaches net (chain)."""
    matching = [device for device in devices if device["model"] == model]
    if by == "gate":
        return [device for device in matching if device["terminals"][0] == net]
    if by == "terminal":
        return [device for device in matching if net in device["terminals"][1:]]
    if by != "chain":
        raise MeasureError(f"unknown selection {by}")
    chosen, nets = [], {net}
    grown = True
    while grown:
        grown = False
        for device in matching:
            if device in chosen or not nets & set(device["terminals"]):
                continue
            chosen.append(device)
            # a chain runs on through its own joints and stops at a rail
            nets.update(terminal for terminal in device["terminals"] if terminal not in rails)
            grown = True
    return chosen


def centroid(devices):
    return (sum(device["x"] for device in devices) / len(devices),
            sum(device["y"] for device in devices) / len(devices))


def centroid_distance(devices, model, first, second, by, axis=None):
    """Distance of the two sides' centroids, or with an axis, of one from the other's mirror image."""
    one, other = side(devices, model, first, by), side(devices, model, second, by)
    if not one or not other:
        raise MeasureError(f"no {model} device on {first if not one else second} ({by})")
    if len(one) != len(other):
        raise MeasureError(f"{model} sides differ in count: {len(one)} on {first}, {len(other)} on {second}")
    (x1, y1), (x2, y2) = centroid(one), centroid(other)
    if axis is not None:
        x2 = 2 * axis - x2
    return math.hypot(x1 - x2, y1 - y2), len(one)


# ---------------------------------------------------------------- balance
def value(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower()[:1] not in SCALE:
        raise MeasureError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


def net_capacitance(netlist, cell):
    """Total capacitance of every net of a subcircuit's capacitors (C lines), and the pairs."""
    inside, found = False, False
    totals, between = {}, {}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"unreadable capacitor: {line.strip()}")
            farads = value(words[3])
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + farads
            key = frozenset(words[1:3])
            between[key] = between.get(key, 0.0) + farads
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return totals, between


def imbalance(totals, between, first, second):
    """Difference of two nets' capacitance in percent of their mean, and both in fF."""
    for net in (first, second):
        if net not in totals:
            raise MeasureError(f"no capacitor on net {net}")
    shared = between.get(frozenset((first, second)), 0.0)
    one, other = totals[first] - shared, totals[second] - shared
    if not one + other > 0:
        raise MeasureError(f"no capacitance on {first} and {second} apart from each other")
    return 100 * abs(one - other) / ((one + other) / 2), one * 1e15, other * 1e15


# ---------------------------------------------------------------- bench
def parse_group(text):
    """NAME:MODEL:NET:NET:gate|terminal|chain, and :mirror for a pair drawn mirrored about the axis."""
    parts = text.split(":")
    if len(parts) == 5:
        parts.append("centroid")
    if len(parts) != 6 or parts[4] not in ("gate", "terminal", "chain") or parts[5] not in ("centroid", "mirror"):
        raise MeasureError(f"group {text} is not NAME:MODEL:NET:NET:gate|terminal|chain[:mirror]")
    return parts


def parse_pair(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise MeasureError(f"pair {text} is not NAME:NET:NET")
    return parts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--group", action="append", default=[])
    parser.add_argument("--pair", action="append", default=[])
    parser.add_argument("--axis", type=float, default=0.0, help="x of the mirror axis, um")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/matching"))
    args = parser.parse_args(argv[1:])
    lines, worst_distance, worst_share = [], 0.0, 0.0
    try:
        if not args.group or not args.pair:
            raise MeasureError("give at least one --group and one --pair")
        if not args.netlist or not pathlib.Path(args.netlist).is_file():
            raise MeasureError(f"no extracted netlist {args.netlist}")
        devices = parse_ext(extract(args.gds, args.cell, args.folder))
        for name, model, first, second, by, kind in map(parse_group, args.group):
            axis = args.axis if kind == "mirror" else None
            distance, count = centroid_distance(devices, model, first, second, by, axis)
            what = "one centroid from the other's mirror image" if axis is not None else "centroids"
            lines.append(f"* {name}: {count} devices a side, {what} {distance:.3f} um apart")
            lines.append(f"centroid_{name}_um = {distance:.4f}")
            worst_distance = max(worst_distance, distance)
        totals, between = net_capacitance(pathlib.Path(args.netlist).read_text(), args.cell)
        for name, first, second in map(parse_pair, args.pair):
            share, one, other = imbalance(totals, between, first, second)
            lines.append(f"* {name}: {first} {one:.2f} fF, {second} {other:.2f} fF")
            lines.append(f"imbalance_{name}_pct = {share:.3f}")
            worst_share = max(worst_share, share)
    except MeasureError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"centroid_um = {worst_distance:.4f}")
    print(f"imbalance_pct = {worst_share:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
