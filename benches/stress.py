#!/usr/bin/env python3
# ============================================================================
# stress.py  device-stress measurement for transistor benches
# ============================================================================
"""Write ngspice control lines that find the largest voltage between any two of
gate, source and drain of every MOSFET below a top instance.

    python3 benches/stress.py TOP_SUBCKT INSTANCE OUT_PREFIX NETLIST... \\
        --connect PORT=NODE ...

writes OUT_PREFIX.save (a control block saving every node that is needed,
to be included ahead of the deck's own control block) and OUT_PREFIX.ctl (a
control block that prints "stress_v = ..." and the worst device with the
instant of its peak, to be included after it). Ports not named by --connect
keep their own names.
"""

import argparse
import pathlib
import re
import sys

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- parsing
def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subckts(paths):
    """{name: (ports, [(kind, name, nodes, model)])} from every .subckt of the files."""
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = [word for word in line.split() if "=" not in word]
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                subckts[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                subckts[current][1].append(("x", words[0], words[1:-1], words[-1]))
    return subckts


# ---------------------------------------------------------------- flattening
def mos_devices(subckts, top, instance, connect):
    """(path, drain, gate, source) node names of every MOSFET below the instance."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix, mapping):
        ports, elements = subckts[name]
        def node(local):
            if local in mapping:
                return mapping[local]
            if local == "0":
                return "0"
            return f"{prefix}.{local}"
        for _, inst, nodes, model in elements:
            path = f"{prefix}.{inst}"
            if MOS_MODEL.match(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{path}: a MOSFET with {len(nodes)} nodes")
                devices.append((path, node(nodes[0]), node(nodes[1]), node(nodes[2])))
            elif model in subckts:
                child_ports = subckts[model][0]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{path}: {len(nodes)} nodes for {len(child_ports)} ports of {model}")
                walk(model, path, {port: node(local) for port, local in zip(child_ports, nodes)})

    top_ports = subckts[top][0]
    walk(top, instance, {port: connect.get(port, port) for port in top_ports})
    return devices


# ---------------------------------------------------------------- writing
def difference(first, second):
    if second == "0":
        return f"v({first})"
    if first == "0":
        return f"v({second})"
    return f"v({first}) - v({second})"


def control_lines(devices):
    lines = [".control", "let stress_v = 0", "set stress_device = none"]
    for path, drain, gate, source in devices:
        for label, first, second in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
            if first == second:
                continue
            lines += [
                f"let stress_pair = vecmax(abs({difference(first, second)}))",
                "if stress_pair > stress_v",
                "  let stress_v = stress_pair",
                f"  let stress_wave = abs({difference(first, second)})",
                f"  set stress_device = {path}:{label}",
                "end",
            ]
    lines += [
        'echo "stress_v = $&stress_v"',
        "meas tran stress_at max_at stress_wave",
        'echo "* worst device pair $stress_device at $&stress_at s"',
        ".endc",
    ]
    return lines


def save_line(devices):
    nodes = sorted({node for device in devices for node in device[1:] if node != "0"})
    return ".control\nsave " + " ".join(nodes) + "\n.endc"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top")
    parser.add_argument("instance")
    parser.add_argument("out_prefix")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--connect", action="append", default=[])
    args = parser.parse_args(argv)
    connect = dict(item.split("=", 1) for item in args.connect)
    try:
        devices = mos_devices(read_subckts(args.netlists), args.top, args.instance, connect)
    except NetlistError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    if not devices:
        print("stress: no MOSFET found", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out_prefix)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.with_suffix(".save").write_text(save_line(devices) + "\n")
    out.with_suffix(".ctl").write_text("\n".join(control_lines(devices)) + "\n")
    print(f"stress: {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
