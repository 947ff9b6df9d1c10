#!/usr/bin/env python3
# ============================================================================
# bootstrap_temp.py  bootstrap netlist with res_xhigh_po at temperature
# ============================================================================
"""Write a copy of spice/bootstrap.spice whose res_xhigh_po sections carry the
kit's temperature coefficient, which ngspice drops for that resistor.

    python3 benches/bootstrap_temp.py CORNER OUT_FOLDER

The kit's body resistance is R(T) = R(tnom) (1 + tc1 dT + tc2 dT^2), with
tc1, tc2 and tnom from its resbody model and tc1 depending on the corner's
sheet resistance. The copy calls a renamed copy of the kit's subcircuit
whose body expression is multiplied by that factor, and prints the factor.
The head resistors keep their own coefficients, which ngspice applies.
"""

import argparse
import ast
import operator
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_MODEL = "sky130_fd_pr__res_xhigh_po"
SCALED_MODEL = "bootstrap_res_xhigh_po_temp"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


class TempError(Exception):
    pass


# ---------------------------------------------------------------- kit text
def arithmetic(text, names):
    """Value of a + - * / expression of numbers and the given names."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise TempError(f"cannot evaluate {text!r}")
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise TempError(f"cannot parse {text!r}") from None
    return value(tree.body)


def subckt_block(text, name):
    """Lines from .subckt NAME to its .ends."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise TempError(f"{len(start)} definitions of {name}")
    for index in range(start[0], len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return lines[start[0]:index + 1]
    raise TempError(f"{name} has no .ends")


def body_coefficients(block, sheet):
    """tc1, tc2 and tnom of the block's resbody model at the given sheet resistance."""
    for line in block:
        match = re.match(r"\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^}]*)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)",
                         line.strip(), re.I)
        if match:
            tc1 = arithmetic(match[1], {SHEET: sheet})
            return tc1, arithmetic(match[2], {}), arithmetic(match[3], {})
    raise TempError("no resbody model with tc1, tc2 and tnom")


def sheet_resistance(text):
    """The kit's res_xhigh_po sheet resistance in one res corner's parameter file, at corner_factor 1."""
    match = re.search(rf"^\.param\s+{SHEET}\s*=\s*\{{([^}}]*)\}}", text, re.M)
    if not match:
        raise TempError(f"no {SHEET} parameter")
    return arithmetic(match[1], {"corner_factor": 1.0})


def temperature_factor(tc1, tc2, tnom, temp):
    delta = temp - tnom
    return 1.0 + tc1 * delta + tc2 * delta * delta


# ---------------------------------------------------------------- netlists
def scaled_subckt(block, factor):
    """The kit's subcircuit, renamed, with its body resistance multiplied by factor."""
    text = "\n".join(block)
    text, renamed = re.subn(rf"^(\.subckt\s+){KIT_MODEL}\b", rf"\g<1>{SCALED_MODEL}", text, flags=re.I | re.M)
    text, ended = re.subn(rf"^(\.ends\s+){KIT_MODEL}\b", rf"\g<1>{SCALED_MODEL}", text, flags=re.I | re.M)
    text, scaled = re.subn(r"(\bresbody\s+r\s*=\s*\{)rbody\*", rf"\g<1>{factor:.6f}*rbody*", text, flags=re.I)
    if (renamed, ended, scaled) != (1, 1, 1):
        raise TempError(f"unexpected kit subcircuit: {renamed} names, {ended} ends, {scaled} bodies")
    return text


def scaled_bootstrap(text, subckt):
    """The bootstrap netlist with every res_xhigh_po instance on the scaled copy."""
    text, count = re.subn(rf"\b{KIT_MODEL}\b", SCALED_MODEL, text)
    if count == 0:
        raise TempError(f"no {KIT_MODEL} in the bootstrap netlist")
    return text + "\n" + subckt + "\n", count


def corner_of(config, name):
    corners = [corner for corner in tomllib.loads(pathlib.Path(config).read_text()).get("corner", [])
               if corner.get("name") == name]
    if len(corners) != 1:
        raise TempError(f"{len(corners)} corners named {name} in {config}")
    return corners[0]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("out")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "ntcsar.limits.toml"))
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "bootstrap.spice"))
    args = parser.parse_args(argv)
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
    try:
        corner = corner_of(args.config, args.corner)
        res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
        sheet = sheet_resistance((models / f"parameters_res_{res}.spice").read_text())
        block = subckt_block((models / "models_resistors.spice").read_text(), KIT_MODEL)
        tc1, tc2, tnom = body_coefficients(block, sheet)
        factor = temperature_factor(tc1, tc2, tnom, float(corner["temp"]))
        netlist, count = scaled_bootstrap(pathlib.Path(args.netlist).read_text(), scaled_subckt(block, factor))
    except (TempError, OSError, KeyError) as error:
        print(f"bootstrap_temp: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "bootstrap.spice").write_text(netlist)
    print(f"{args.corner}: {corner['temp']} C, sheet {sheet:g} Ohm, tc1 {tc1:.4g}, tc2 {tc2:.4g}, "
          f"tnom {tnom:g}: body x {factor:.4f} on {count} sections")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
