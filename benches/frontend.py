#!/usr/bin/env python3
# ============================================================================
# frontend.py  shared pieces of the front-end command benches
# ============================================================================
"""Timelines, decks and parsers shared by the shift and linearity benches.

The front end is the channel without its comparator latch and logic: bias,
VCM, bootstrap, plate drivers, array, top switch and preamplifier, with the
control signals fed from PWL sources through transistor buffers.
"""

import os
import pathlib
import re
import subprocess

# One BLAS thread, as signoff gives each command one core. The variables must
# be set before numpy is first imported, so the command benches import this
# module first.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

# ---------------------------------------------------------------- plan
LEVELS_OHM = [526.3, 3699.0, 10000.0, 27040.0, 80910.0]
BIAS_OHM = 10000.0
ALPHA_UNITS = 61
PERIOD = 125e-9
EDGE = 1e-9
WAKE = 1.0e-6
SETTLE_READ = 100e-9
BOOST_CHARGE = 20e-9
AC_HZ = 1e6
# Largest time step of the transient block runs. Their reads fall on settled
# nodes, where 2 ns read within 0.5 uV of 0.5 ns at tt (alpha 1.3e-4 LSB
# apart) in half the time.
TRAN_STEP = 2e-9
GROUPS = [f"bot{bit}" for bit in reversed(range(10))] + ["botd", "bots"]
SIGNALS = ["pd", "fast", "track", "drv_en", "top_samp", "shift_dn"] + [f"dac{bit}" for bit in reversed(range(10))]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- conversion
def sar_trials(x):
    """Trial codes of an ideal 10-bit SAR on input x (in LSB), and its result."""
    code = 0
    trials = []
    for bit in reversed(range(10)):
        trial = code | (1 << bit)
        trials.append(trial)
        if x >= trial:
            code = trial
    return trials, code


def ideal_input(rntc):
    return 1024 * rntc / (rntc + BIAS_OHM)


class Timeline:
    """Logic levels of the control signals, as events in time."""

    def __init__(self):
        self.events = {name: [(0.0, 0)] for name in SIGNALS}

    def set(self, when, name, level):
        self.events[name].append((when, 1 if level else 0))

    def set_code(self, when, code):
        for bit in range(10):
            self.set(when, f"dac{bit}", (code >> bit) & 1)

    def level(self, name, when):
        value = 0
        for time, level in self.events[name]:
            if time <= when:
                value = level
        return value

    def pwl(self, name, vdd):
        latest = {}
        for time, level in self.events[name]:
            latest[time] = level
        points = []
        current = None
        for time, level in sorted(latest.items()):
            if current is None:
                points.append((0.0, level))
            elif level != current:
                points.append((time, current))
                points.append((time + EDGE, level))
            current = level
        return " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points)


def tracking(timeline, start, preload):
    """Cycles 0 to 5 from start: pre-load, tracking, sampling; drivers back on at cycle 6."""
    half = PERIOD / 2
    timeline.set_code(start, preload)
    timeline.set(start, "shift_dn", 0)
    timeline.set(start + half, "drv_en", 0)
    timeline.set(start + half, "top_samp", 1)
    timeline.set(start + PERIOD, "track", 1)
    timeline.set(start + 5 * PERIOD, "top_samp", 0)
    timeline.set(start + 5 * PERIOD + half, "track", 0)
    timeline.set(start + 6 * PERIOD, "drv_en", 1)


def conversion(timeline, start, x, shifted, preload):
    """One conversion from cycle 0 at start; returns (end of the b0 trial, result)."""
    tracking(timeline, start, preload)
    trials, result = sar_trials(x + (ALPHA_UNITS if shifted else 0))
    timeline.set(start + 6 * PERIOD, "shift_dn", shifted)
    for index, trial in enumerate(trials):
        timeline.set_code(start + (6 + index) * PERIOD, trial)
    return start + 16 * PERIOD, result


# ---------------------------------------------------------------- deck pieces
def control_lines(timeline, vdd):
    lines = ["* control, through transistor buffers"]
    for name in SIGNALS:
        lines.append(f"vs_{name} {name}_s 0 pwl({timeline.pwl(name, vdd)})")
        lines.append(f"xb_{name} vdda 0 {name}_s {name} ctrl_buf")
    return lines


def block_lines():
    bits = " ".join(f"dac{bit}" for bit in reversed(range(10)))
    plates = " ".join(f"bot{bit}" for bit in reversed(range(10)))
    return [
        "* blocks",
        "xbias vdda 0 pd nbias bias",
        "xvcm vdda 0 pd fast vcm vboot vcm",
        "xboot vdda 0 vin track gboost bootstrap",
        f"xdrv vdda 0 vref vin gboost track drv_en {bits} shift_dn pd {plates} botd bots cdac_drivers",
        f"xarray top {plates} botd bots cdac_array",
        "xtopsw vdda 0 vcm vboot top hold top_samp topsw",
        "xpre vdda 0 pd nbias top hold outp outn preamp",
        "cw_top top 0 30f",
        "cw_hold hold 0 30f",
    ]


# ---------------------------------------------------------------- figures
MEASURE = re.compile(r"^\s*(read_\w+)\s*=\s*([-+0-9.eE]+)")
WEIGHT = re.compile(r"^\s*weight_(\w+)\s*=\s*([-+0-9.eE]+)")


def parse_reads(text, expected):
    reads = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            reads[match.group(1)[5:]] = float(match.group(2))
    missing = set(expected) - reads.keys()
    if missing:
        raise BenchError(f"measures missing: {' '.join(sorted(missing))}")
    return reads


# ---------------------------------------------------------------- group weights
def weight_deck(header, netlist):
    """AC deck of the array alone: each group driven in turn, top held at ground."""
    plates = " ".join(GROUPS)
    lines = [
        "array group weights",
        f".include {header}",
        f".include {netlist}",
        "vtop top 0 0",
    ]
    lines += [f"vg_{group} {group} 0 dc 0 ac 0" for group in GROUPS]
    lines += [f"xarray top {plates} cdac_array", ".control"]
    for group in GROUPS:
        lines += [
            f"alter @vg_{group}[acmag] = 1",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            f"let weight = abs(imag(i(vtop))) / (2 * pi * {AC_HZ:g})",
            f'echo "weight_{group} = $&weight"',
            f"alter @vg_{group}[acmag] = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_weights(text):
    weights = {}
    for line in text.splitlines():
        match = WEIGHT.match(line)
        if match:
            weights[match.group(1)] = float(match.group(2))
    missing = set(GROUPS) - weights.keys()
    if missing:
        raise BenchError(f"group weights missing: {' '.join(sorted(missing))}")
    if not all(value > 0 for value in weights.values()):
        raise BenchError("a group weight is not positive")
    return weights


def mean_unit(weights):
    """Mean bit unit of the array, sum(bot9..bot0) / 1023: one LSB."""
    return sum(weights[f"bot{bit}"] for bit in range(10)) / 1023


def code_weight(weights, code):
    """DAC level of a code in mean LSB units."""
    return sum(weights[f"bot{bit}"] for bit in range(10) if (code >> bit) & 1) / mean_unit(weights)


def step_weight(weights, high, low):
    """Charge of the DAC step from code high to code low, in mean LSB units."""
    return code_weight(weights, high) - code_weight(weights, low)


# ---------------------------------------------------------------- run
def simulate(path):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                            env=environment)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise BenchError(f"ngspice failed on {path.name}, see {path.with_suffix('.log').name}")
    return result.stdout


# ---------------------------------------------------------------- command benches
def signoff_environment():
    """Corner, seed, header, netlist and folder of a command bench's run."""
    try:
        environment = {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"environment incomplete ({error})") from error
    return environment, folder


def array_weights(environment, folder):
    """Group weights of the array netlist at this corner, from its AC run."""
    path = folder / "weights.sp"
    path.write_text(weight_deck(environment["header"], environment["netlist"]))
    return parse_weights(simulate(path))
