#!/usr/bin/env python3
# ============================================================================
# bias_loop.py  loop gain of the beta multiplier
# ============================================================================
"""Break the bias loop at nbias and print its gain from an AC run.

The bias netlist is copied with every gate that nbias drives, except the
output diode's own, moved to a new port loopin. A 1 GH inductor closes the
loop for the operating point, and a 1 F capacitor injects the AC test
signal at loopin, so the loop gain is v(nbias) / v(loopin). The mirror loads
of the channel stay on nbias.

Run by signoff as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD, and prints loop_gain (largest over frequency),
loop_gain_dc and ibias_ua.
"""

import os
import pathlib
import re
import subprocess
import sys

# ---------------------------------------------------------------- plan
SUBCKT = "bias"
OUTPUT = "nbias"
BREAK = "loopin"
MIRROR_LOADS = 10
MIN_BIAS_UA = 5.0
FIGURE = re.compile(r"^\s*(loop_gain|loop_gain_dc|ibias_ua)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- netlist
def subckt_lines(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    inside = False
    body = []
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            body = [line]
        elif inside:
            body.append(line)
            if words[:1] == [".ends"]:
                return body
    raise BenchError(f"no subcircuit {name} in the netlist")


def open_loop(netlist):
    """The bias subcircuit with the gates that nbias drives moved to loopin."""
    body = subckt_lines(netlist, SUBCKT)
    header = body[0].split()
    if OUTPUT not in header[2:]:
        raise BenchError(f"{SUBCKT} has no port {OUTPUT}")
    lines = [" ".join([".subckt", f"{SUBCKT}_open"] + header[2:] + [BREAK])]
    moved = 0
    for line in body[1:]:
        words = line.split()
        is_mos = words and words[0][0] in "xXmM" and len(words) > 5 and "fet" in words[5]
        if is_mos and words[2] == OUTPUT and words[1] != OUTPUT:
            words[2] = BREAK
            moved += 1
        lines.append(" ".join(words))
    if moved == 0:
        raise BenchError(f"no gate on {OUTPUT} to break the loop at")
    return "\n".join(lines) + "\n", moved


# ---------------------------------------------------------------- deck
def deck(header, cells, vdd):
    lines = [
        "bias loop gain",
        f".include {header}",
        f".include {cells}",
        "",
        "vdda vdda 0 {vdd}",
        "vpd pd 0 0",
        "vhalf vhalf 0 {vdd/2}",
        f"xdut vdda 0 pd {OUTPUT} {BREAK} {SUBCKT}_open",
        f"lbreak {OUTPUT} {BREAK} 1e9",
        f"cinject {BREAK} inject 1",
        "vinject inject 0 dc 0 ac 1",
        f"cwire {OUTPUT} 0 20f",
        "",
        "* mirror loads as in the channel, drains at VDDA/2",
    ]
    for index in range(MIRROR_LOADS):
        lines.append(f"xm{index} vhalf {OUTPUT} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 "
                     "ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines += [
        "",
        f".nodeset v({OUTPUT})=0.6 v({BREAK})=0.6",
        ".control",
        "op",
        "let ibias_ua = -i(vhalf) * 1e6",
        'echo "ibias_ua = $&ibias_ua"',
        "ac dec 20 1 1e9",
        f"let gain = mag(v({OUTPUT}) / v({BREAK}))",
        "let loop_gain = vecmax(gain)",
        "let loop_gain_dc = gain[0]",
        'echo "loop_gain = $&loop_gain"',
        'echo "loop_gain_dc = $&loop_gain_dc"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = {"loop_gain", "loop_gain_dc", "ibias_ua"} - figures.keys()
    if missing:
        raise BenchError(f"figures missing: {' '.join(sorted(missing))}")
    if figures["ibias_ua"] < MIN_BIAS_UA:
        raise BenchError(f"operating point carries {figures['ibias_ua']:.3g} uA: the loop did not start")
    return figures


# ---------------------------------------------------------------- run
def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"bias_loop: environment incomplete ({error})", file=sys.stderr)
        return 2
    try:
        opened, moved = open_loop(netlist.read_text())
        (folder / "bias_open.spice").write_text(opened)
        path = folder / "bias_loop.sp"
        path.write_text(deck(header, "bias_open.spice", vdd))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        (folder / "bias_loop.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stderr.lower():
            raise BenchError("ngspice failed, see bias_loop.log")
        figures = parse_figures(result.stdout)
    except (BenchError, OSError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    print(f"* loop broken at {moved} gates")
    for name in ("loop_gain", "loop_gain_dc", "ibias_ua"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
