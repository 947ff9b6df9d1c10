#!/usr/bin/env python3
# ============================================================================
# model_params.py  block runs that set the model's parameters
# ============================================================================
"""Parameters of the converter model, each from a simulation at the corner.

Every figure here comes from a deck that includes SIGNOFF_HEADER and
SIGNOFF_NETLIST of the command bench that calls it, so the model always
stands at the corner and mismatch seed of that run. Nothing is cached.

    weights      AC run of the array: C(group to top) of every group
    comparator   offset from up and down ramps (benches/offset.sp), input
                 noise of the preamplifier from .noise, hold capacitance
    front end    held input at five levels (sampler transfer) and the part
                 of a DAC step left at the decision instant (driver settling)
    kit          the MIM matching figure and width bias, read from the PDK
"""

import math
import pathlib
import re

from frontend import (ALPHA_UNITS, BIAS_OHM, BOOST_CHARGE, LEVELS_OHM, PERIOD, TRAN_STEP, WAKE, BenchError, Timeline,
                      array_weights, block_lines, code_weight, control_lines, ideal_input, mean_unit,
                      parse_reads, sar_trials, simulate, tracking)

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
UNIT_UM = (1.5, 1.5)
NOISE_BAND = (1e3, 10e9)
SOURCE_OHM = 1000.0
STEP_LSB = 64
HOLD_READ = 200e-9
STEP_READ = 250e-9
LEVEL_FAST = 500e-9    # vcm's fast mode after the plates move to a new level
LEVEL_SLOW = 250e-9    # then the slow divider alone before tracking
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


def figures(text, names):
    """Named figures printed as 'name = value'; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figures missing: {' '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"figures not finite: {' '.join(bad)}")
    return found


def includes(header, netlist, title):
    return [title, f".include {header}", f".include {netlist}"]


# ---------------------------------------------------------------- comparator
def offset_deck(header, netlist):
    """The offset bench's deck on this run's header: its title line replaced."""
    body = (ROOT / "benches" / "offset.sp").read_text().split("\n")[1:]
    return "\n".join(includes(header, netlist, "comparator offset for the model") + body)


def offset_mv(text):
    value = figures(text, ["offset_mv"])["offset_mv"]
    if abs(value) >= 999:
        raise BenchError("the offset ramps found no change of decision")
    return value


def noise_deck(header, netlist):
    """Preamplifier input noise with the latch as load, and the hold node's capacitance."""
    low, high = NOISE_BAND
    lines = includes(header, netlist, "preamplifier noise and hold capacitance") + [
        ".options sparse",
        "",
        "vdda vdda 0 {vdd}",
        "vpd pd 0 0",
        "xbias vdda 0 pd nbias bias",
        "vfast fast 0 0",
        "xvcm vdda 0 pd fast vcm vboot vcm",
        "",
        "* preamplifier, differential input around vcm",
        "vsig top vcm dc 0 ac 1",
        "xpre vdda 0 pd nbias top vcm outp outn preamp",
        "vclk clk 0 0",
        "xlatch vdda 0 clk outp outn out latch",
        "",
        "* hold node with the switches open, fed by a 1 A AC current",
        "vsamp samp 0 0",
        "xtopsw vdda 0 vcm vboot tops hold samp topsw",
        "rtops tops vcm 1g",
        "rhold hold vcm 1g",
        "ihold 0 hold dc 0 ac 1",
        "xprehold vdda 0 pd nbias hold vcm hp hn preamp",
        "",
        ".control",
        "ac lin 1 1k 1k",
        "let gain = abs(v(outp) - v(outn))",
        "let chold = 1 / (2 * pi * 1k * abs(v(hold)))",
        "echo \"gain_dc = $&gain\"",
        "echo \"hold_f = $&chold\"",
        "alter @ihold[acmag] = 0",
        f"noise v(outp,outn) vsig dec 20 {low:g} {high:g}",
        "setplot noise2",
        "let total = onoise_total",
        "echo \"onoise_v = $&total\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def input_noise_v(found):
    if not found["gain_dc"] > 1:
        raise BenchError(f"preamplifier gain {found['gain_dc']:.3g} is no gain")
    return found["onoise_v"] / found["gain_dc"]


# ---------------------------------------------------------------- front end
def front_plan(vref):
    """Timeline and reads: each level tracked, sampled, held at its code, then stepped.

    Between levels the plates move to the next level's code one cycle after
    the top plate is held at vcm in fast mode, as in a wake-up's first
    tracking. The channel's pre-load keeps every later move near the input;
    a move of 200 to 300 codes with the top plate floating would dump its
    charge into vcm as the top switch closes, and the switches' boost, which
    follows vcm only in fast mode, would then sample from a vcm 0.3 V high
    (ss_cold).
    """
    timeline = Timeline()
    levels = []
    first = sar_trials(ideal_input(LEVELS_OHM[0]))[1]
    timeline.set(0.0, "fast", 1)
    timeline.set(0.0, "drv_en", 1)
    timeline.set(BOOST_CHARGE, "top_samp", 1)
    timeline.set_code(0.0, first)
    timeline.set(WAKE - PERIOD, "fast", 0)
    start = change = WAKE
    for index, rntc in enumerate(LEVELS_OHM):
        x = ideal_input(rntc)
        code = sar_trials(x)[1]
        other = code - STEP_LSB if code >= STEP_LSB else code + STEP_LSB
        if index > 0:
            change = start
            timeline.set(change, "fast", 1)
            timeline.set(change, "top_samp", 1)
            timeline.set_code(change + PERIOD, code)
            timeline.set(change + LEVEL_FAST, "fast", 0)
            start = change + LEVEL_FAST + LEVEL_SLOW
        tracking(timeline, start, code)
        step = start + 6 * PERIOD + STEP_READ
        timeline.set_code(step, other)
        levels.append({
            "vin": vref * rntc / (rntc + BIAS_OHM),
            "change": change,
            "start": start,
            "code": code,
            "other": other,
            "reads": {
                f"hold{index}": start + 6 * PERIOD + HOLD_READ,
                f"early{index}": step + PERIOD / 2 - 1e-9,
                f"step{index}": step + STEP_READ,
            },
        })
        start = step + STEP_READ + 100e-9
    return timeline, levels, start


def front_deck(header, netlist, vdd, vref):
    timeline, levels, stop = front_plan(vref)
    points = [f"0 {levels[0]['vin']:.6f}"]
    for level, following in zip(levels, levels[1:]):
        change = following["change"]
        points.append(f"{change:.6e} {level['vin']:.6f} {change + 10e-9:.6e} {following['vin']:.6f}")
    lines = includes(header, netlist, "front end for the model: sampler and driver settling") + [
        ".options reltol=1e-5 vntol=1e-7",
        "",
        "* supplies, reference and stepped input",
        "vdda vdda 0 {vdd}",
        "vrefs vref_s 0 {vref}",
        "rref vref_s vref 1",
        "cref vref 0 1u",
        f"vins vin_s 0 pwl({' '.join(points)})",
        f"rins vin_s vin {SOURCE_OHM:g}",
        "",
    ] + control_lines(timeline, vdd) + [""] + block_lines() + ["", f".tran {TRAN_STEP:g} {stop:.6e}"]
    for level in levels:
        for name, when in level["reads"].items():
            lines.append(f".meas tran read_{name} find par('v(top)-v(hold)') at={when:.6e}")
    lines += [".end", ""]
    return "\n".join(lines), levels


def front_end(reads, levels, weights, vref):
    """Held input against the applied one, and the settling residue, per level.

    With Vd = V(top) - V(hold) rising by s for each mean LSB of DAC level,
    Vd(code) = s (D(code) - x_held), so two codes give s and x_held.
    """
    results = []
    for index, level in enumerate(levels):
        held, stepped, early = (reads[f"{name}{index}"] for name in ("hold", "step", "early"))
        span = code_weight(weights, level["code"]) - code_weight(weights, level["other"])
        slope = (held - stepped) / span
        if not slope > 0:
            raise BenchError(f"top plate does not follow the DAC at level {index}")
        results.append({
            "x": 1024 * level["vin"] / vref,
            "held": code_weight(weights, level["code"]) - held / slope,
            "slope": slope,
            "residue": (early - stepped) / (held - stepped),
        })
    return results


def sampler_bow(results, degree=3):
    """Sampler error beyond its best straight line, as a polynomial in x (LSB)."""
    x = [result["x"] for result in results]
    error = [result["held"] - result["x"] for result in results]
    if len(x) <= degree:
        raise BenchError("too few levels for the sampler fit")
    import numpy
    coefficients = numpy.polyfit(x, error, degree)
    line = numpy.polyfit(x, error, 1)
    bow = numpy.polysub(coefficients, line)
    return bow


# ---------------------------------------------------------------- kit
def kit_unit_sigma(header):
    """Relative sigma of one unit from the PDK's MIM matching figure and width bias."""
    text = pathlib.Path(header).read_text()
    files = [pathlib.Path(path) for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE)]
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    matching = bias = None
    for path in files:
        if not path.is_file():
            continue
        body = path.read_text(errors="replace")
        found = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", body)
        if found:
            matching = float(found.group(1))
        found = re.search(r"sw_cap_mim_dw\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", body)
        if found:
            bias = (float(found.group(1)), float(found.group(2)))
    if matching is None or bias is None or factor is None:
        raise BenchError("the PDK's MIM matching figure or width bias was not found from the header")
    growth = (bias[0] + float(factor.group(1)) * bias[1]) * 1e6
    width, length = UNIT_UM[0] + growth, UNIT_UM[1] + growth
    return matching / math.sqrt(width * length)


def ktc_v(capacitance, kelvin):
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def driver_error(residue):
    """DAC level error of each trial code from the settling residue of its step.

    The trial of bit k follows a trial that differed by 2^k, up when bit k+1
    is set and down when it is clear, and the part residue of that step is
    still missing at the decision. The MSB trial follows the pre-load and is
    taken as settled.
    """
    def error(code):
        import numpy
        code = numpy.asarray(code, dtype=int)
        lowest = code & -code
        up = (code & (lowest << 1)) != 0
        step = numpy.where(up, lowest, -lowest)
        return numpy.where(lowest >= 512, 0.0, -residue * step)
    return error


def model_alpha(weights):
    """Alpha from the array netlist: the shift group's C over the mean bit unit."""
    return weights["bots"] / mean_unit(weights)


# ---------------------------------------------------------------- top-switch leakage
def leak_deck(header, netlist, excursion):
    """Off current of the top switch with top at vcm and moved by the shift."""
    lines = includes(header, netlist, "top switch off current for the model") + [
        "vdda vdda 0 {vdd}",
        "vpd pd 0 0",
        "vfast fast 0 0",
        "xvcm vdda 0 pd fast vcm vboot vcm",
        "vsamp samp 0 0",
        "xtopsw vdda 0 vcm vboot top hold samp topsw",
        "vtop top vcm dc 0",
        "vhold hold vcm dc 0",
        ".control",
        "op",
        "let still = i(vtop)",
        "echo \"leak_still = $&still\"",
        f"alter vtop dc = {excursion:.6e}",
        "op",
        "let moved = i(vtop)",
        "echo \"leak_moved = $&moved\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def leak_alpha(found, weights, vref, cycles=10):
    """Alpha change from the extra top-plate current while the shift holds top away.

    Taken as if top stayed a full shift away for the whole conversion, which
    bounds the term, and in LSB of the mean unit at vref.
    """
    charge = (found["leak_moved"] - found["leak_still"]) * cycles * PERIOD
    return charge / (mean_unit(weights) * vref)


# ---------------------------------------------------------------- all block runs
def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    return simulate(path)


def alpha_terms(environment, folder, weights):
    """Alpha from the array's capacitances, and the top-switch leakage term.

    The leakage run moves top by the shift's full step, alpha LSB of VREF over
    1024, with no attenuation by the top plate's other load, which bounds the
    excursion.
    """
    alpha = model_alpha(weights)
    excursion = -alpha * environment["vref"] / 1024
    found = figures(run(folder, "model_leak", leak_deck(environment["header"], environment["netlist"], excursion)),
                    ["leak_still", "leak_moved"])
    return alpha, leak_alpha(found, weights, environment["vref"])


def measure(environment, folder, weights):
    """Every block run of the model at this corner and seed, as LSB figures.

    The noise is an estimate: the preamplifier's output noise from .noise,
    integrated over the whole band and referred to its input, and the kT/C
    of the top plate and hold node. The latch's own noise is left out.
    """
    header, netlist = environment["header"], environment["netlist"]
    vdd, vref = environment["vdd"], environment["vref"]
    kelvin = environment["temp"] + 273.15

    text, levels = front_deck(header, netlist, vdd, vref)
    names = [name for level in levels for name in level["reads"]]
    results = front_end(parse_reads(run(folder, "model_front", text), names), levels, weights, vref)
    slope = sum(result["slope"] for result in results) / len(results)

    offset = offset_mv(run(folder, "model_offset", offset_deck(header, netlist)))
    noise = figures(run(folder, "model_noise", noise_deck(header, netlist)), ["gain_dc", "hold_f", "onoise_v"])
    top_f = sum(weights.values()) + 30e-15
    sample_v = math.sqrt(ktc_v(top_f, kelvin) ** 2 + ktc_v(noise["hold_f"], kelvin) ** 2)

    alpha, leak = alpha_terms(environment, folder, weights)

    return {
        "weights": weights,
        "alpha": alpha + leak,
        "alpha_leak": leak,
        "offset_lsb": offset * 1e-3 / slope,
        "decision_noise_lsb": input_noise_v(noise) / slope,
        "sample_noise_lsb": sample_v / slope,
        "sampler_bow": sampler_bow(results),
        "residue": max((result["residue"] for result in results), key=abs),
        "unit_sigma": kit_unit_sigma(header),
    }


def report(params):
    """Comment lines of the model's parameters, for the run log."""
    import numpy
    x = numpy.linspace(0, 1023, 1024)
    bow = numpy.polyval(params["sampler_bow"], x)
    return [
        f"* model alpha from the array: {params['alpha'] - params['alpha_leak']:.4f} LSB, "
        f"top-switch leakage term {params['alpha_leak']:+.5f} LSB",
        f"* model offset {params['offset_lsb']:+.3f} LSB, decision noise {params['decision_noise_lsb']:.3f} LSB rms "
        f"(estimate from .noise), kT/C {params['sample_noise_lsb']:.3f} LSB rms",
        f"* model sampler bow {bow.max() - bow.min():.3f} LSB peak to peak, not seen by the shift",
        f"* model driver residue at the decision {params['residue']:+.2e} of each step",
        f"* model unit sigma {100 * params['unit_sigma']:.3f} percent (PDK matching figure)",
    ]


# ---------------------------------------------------------------- converter
def converter(params, seed, missing=None):
    """The model converter at this corner, with the kit's unit mismatch drawn from seed.

    missing names a bit group (bot9 to bot0) that loses one of its units.
    """
    import numpy
    from model import Converter, unit_capacitances

    weights = params["weights"]
    units = unit_capacitances(params["unit_sigma"], numpy.random.default_rng(seed))
    counts = 2 ** numpy.arange(9, -1, -1)
    names = [f"bot{bit}" for bit in reversed(range(10))]
    nominal = numpy.array([weights[name] for name in names]) / counts
    bits = nominal * units.bits
    if missing is not None:
        if missing not in names:
            raise BenchError(f"no bit group {missing!r} to take a unit from")
        bits[names.index(missing)] -= nominal[names.index(missing)]
    shift = weights["bots"] * units.shift / ALPHA_UNITS
    bow = params["sampler_bow"]
    return Converter.from_capacitances(
        bits, shift, dummy=weights["botd"] * units.dummy,
        alpha_extra_lsb=params["alpha_leak"],
        offset_lsb=params["offset_lsb"],
        noise_lsb=params["sample_noise_lsb"],
        decision_noise_lsb=params["decision_noise_lsb"],
        driver=driver_error(params["residue"]),
        sampler=lambda level: numpy.polyval(bow, level))


def model_converter(environment, folder):
    """Block runs and the model converter of a command bench's run."""
    params = measure(environment, folder, array_weights(environment, folder))
    return params, converter(params, environment["seed"])
