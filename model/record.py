#!/usr/bin/env python3
# ============================================================================
# record.py  recorded model runs written to doc/
# ============================================================================
"""Write a recorded model run as a Markdown page.

Usage: python3 -m model.record distribution OUT COMMIT [--seeds N] [--jobs J]
       python3 -m model.record knots OUT COMMIT [--seeds N] [--jobs J]
       python3 -m model.record linearity OUT COMMIT [--samples N] [--jobs J]
"""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

from . import linearity, selftest, stimulus, usersmile
from .converter import Converter, unit_capacitances

# Unit capacitor sigma from the kit's MIM matching figure (sw_mm_cmim, 0.47 %
# um, over sqrt(W L)) for the 1.5 um unit, 1.65 um a side after the nominal
# width bias (sw_cap_mim_dw, 0.15 um). The bench's linearity command reads
# both from the PDK at its corner; this record types them in.
KIT_SIGMA = 0.0047 / 1.65

# Comparator noise and kT/C of the architecture's budget (section 5)
DECISION_NOISE = 0.1     # LSB rms, every decision
SAMPLE_NOISE   = 0.05    # LSB rms, every sample

SHAPES     = ("constant", "linear", "step")
HITS       = (stimulus.ROW_HITS, stimulus.SIDE_HITS)
FORMS      = {"conversions": "conversion form", "pairs": "pair form"}

# knot sweep: spacings in codes of travel, and the hits a code it runs at
SPACINGS    = (16, 32, 64, 128, 256)
SWEEP_HITS  = (4, 16, 64)
SWEEP_SHAPE = ("linear", "step")
WIDE_ERROR  = 0.5     # LSB, an accepted record this far off is named in the reading
DNL_LIMIT  = 0.5
SNDR_LIMIT = 58.0


# ---------------------------------------------------------------- statistics
def summary(values, limit):
    """Median, p90, p99, max and the share above limit of a list of figures."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no figures to summarise")
    if not np.all(np.isfinite(values)):
        raise ValueError("a figure is not finite")
    median, p90, p99 = np.percentile(values, [50, 90, 99])
    return {"median": float(median), "p90": float(p90), "p99": float(p99),
            "max": float(values.max()), "min": float(values.min()),
            "above": float(np.mean(values > limit))}


def _pool(function, items, jobs):
    if jobs <= 1:
        return [function(item) for item in items]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items, chunksize=max(1, len(items) // (8 * jobs))))


# ---------------------------------------------------------------- distribution
def kit_converter(seed):
    return Converter.from_units(unit_capacitances(KIT_SIGMA, np.random.default_rng(seed)))


def distribution_seed(seed):
    """USER-SMILE error of one mismatch sample for every record, form, shape and hit count."""
    converter = kit_converter(seed)
    reference = selftest.reference_inl(converter)
    errors = {}
    for hits in HITS:
        for kind in stimulus.RECORDS:
            for form in FORMS:
                for shape in SHAPES:
                    errors[hits, kind, form, shape] = selftest.usersmile_error(
                        converter, hits, shape=shape, seed=1_000_000 + seed, reference=reference,
                        form=form, record=kind)
    return errors


def noise_bounds():
    """3 sigma of the worst code from noise alone, Section III-B, one record each."""
    converter = Converter.ideal()
    bounds = {}
    for hits in HITS:
        for kind in stimulus.RECORDS:
            for form in FORMS:
                run = selftest.usersmile_run(converter, hits, shape="constant", alpha_pp=0.0,
                                             form=form, record=kind)
                bounds[hits, kind, form] = selftest.noise_bound(run.estimate, selftest.ROW_NOISE)
    return bounds


def distribution_page(seeds, jobs, commit):
    results = _pool(distribution_seed, list(range(seeds)), jobs)
    bounds = noise_bounds()
    limit = selftest.ROW_LIMIT

    rows, reading = [], []
    for hits in HITS:
        for kind in stimulus.RECORDS:
            for form, label in FORMS.items():
                figures = {shape: [result[hits, kind, form, shape] for result in results] for shape in SHAPES}
                figures["worse of linear and step"] = list(np.maximum(figures["linear"], figures["step"]))
                for name, values in figures.items():
                    stats = summary(values, limit)
                    rows.append(f"| {hits:>2} | {kind:<11} | {label:<15} | {name:<24} | {stats['median']:.3f} "
                                f"| {stats['p90']:.3f} | {stats['p99']:.3f} | {stats['max']:.3f} "
                                f"| {100 * stats['above']:5.1f} % |")
                worst = summary(figures["worse of linear and step"], limit)
                reading.append(
                    f"At {hits} hits a code on the {kind} record, the {label} leaves "
                    f"{100 * worst['above']:.1f} % of the {seeds} records above the {limit} LSB row in the "
                    f"worse of the linear and step shapes (median {worst['median']:.3f}, p99 "
                    f"{worst['p99']:.3f}, largest {worst['max']:.3f} LSB). Noise alone gives "
                    f"{bounds[hits, kind, form]:.3f} LSB at 3 sigma at the worst code.")

    table = "\n".join(rows)
    return f"""# USER-SMILE error distribution

Generated by `make usersmile-distribution` (model/record.py) on commit {commit} from the model; do not edit by hand.

## 1. Conditions

Every record is one mismatch sample of the array at a unit sigma of {100 * KIT_SIGMA:.3f} %, the kit's MIM matching figure for the unit, with {selftest.ROW_NOISE} LSB rms noise added to every sampled input. Alpha varies by {selftest.ROW_ALPHA_PP} LSB peak to peak between 5 % and 89 % of full scale in the linear and step shapes. The stimulus is the ramp bowed by 27x^2(x-1) LSB. The two-ramp record plays it twice, plain and shifted, as the specification gives it. The alternating record converts it once with plain and shifted conversions alternating, as the channel does with SHIFT_EN high, so that both records hold the same number of conversions at the same hits a code (counted in pairs).

The pair form is the paper's equation 9 on the differences of the pairs (on the alternating record each plain code with the shifted code after it). The conversion form writes one equation a conversion with the stimulus as a cubic B-spline in time, its knots {usersmile.KNOT_TRAVEL:.0f} codes of travel apart.

The error is the largest |INL_estimated - INL_histogram| over codes 1 to 1023. Both INLs are referred to the line through the first and last transitions, and the histogram comes from a dense ramp of {selftest.REFERENCE_HITS} hits a code through the same converter with its noise off. Seeds 0 to {seeds - 1} set the mismatch, and the seed plus 1000000 sets the noise.

## 2. Results

The following table gives the error in LSB over {seeds} seeds for each record, form and alpha shape, and the share of records above {limit} LSB.

| Hits | Record | Form | Alpha shape | Median | p90 | p99 | Max | Above {limit} LSB |
|---|---|---|---|---|---|---|---|---|
{table}

## 3. Reading

{chr(10).join(chr(10) + line for line in reading).strip()}

The noise figure is the analysis of Section III-B of "USER-SMILE: Ultrafast Stimulus Error Removal and Segmented Model Identification of Linearity Errors for ADC Built-in Self-Test" (IEEE Transactions on Circuits and Systems I), evaluated on each record's own least-squares matrix, with a pair noise of sqrt(2 (0.3^2 + 1/12)) LSB in the pair form and a conversion noise of sqrt(0.3^2 + 1/12) LSB in the conversion form.
"""


# ---------------------------------------------------------------- knot sweep
def knots_seed(seed):
    """Conversion-form error of one mismatch sample for every sweep case; NaN where refused."""
    converter = kit_converter(seed)
    reference = selftest.reference_inl(converter)
    errors = {}
    for name in stimulus.STIMULI:
        for kind in stimulus.RECORDS:
            for hits in SWEEP_HITS:
                for shape in SWEEP_SHAPE:
                    for spacing in SPACINGS:
                        try:
                            value = selftest.usersmile_error(
                                converter, hits, shape=shape, seed=1_000_000 + seed, reference=reference,
                                record=kind, stimulus_name=name, spacing=spacing)
                        except ValueError:
                            value = float("nan")
                        errors[name, kind, hits, shape, spacing] = value
    return errors


def knots_cell(values):
    values = np.asarray(values, dtype=float)
    refused = int(np.isnan(values).sum())
    if refused == values.size:
        return "refused"
    kept = values[~np.isnan(values)]
    text = f"{np.median(kept):.3f} ({np.percentile(kept, 90):.3f})"
    return text + (f", {refused} refused" if refused else "")


def best_spacing(results):
    """Spacing with the least sum of median errors over the stimuli that are no polynomial.

    A spacing that refuses any record of those stimuli is not eligible.
    """
    scores = {}
    for spacing in SPACINGS:
        total = 0.0
        for name in stimulus.STIMULI:
            if name == "bowed ramp":
                continue
            for kind in stimulus.RECORDS:
                for hits in SWEEP_HITS:
                    for shape in SWEEP_SHAPE:
                        values = np.array([result[name, kind, hits, shape, spacing] for result in results])
                        if np.any(np.isnan(values)):
                            total = float("inf")
                        else:
                            total += float(np.median(values))
        scores[spacing] = total
    return min(scores, key=scores.get), scores


def knots_page(seeds, jobs, commit):
    results = _pool(knots_seed, list(range(seeds)), jobs)
    best, scores = best_spacing(results)

    tables = []
    for hits in SWEEP_HITS:
        rows = []
        for name in stimulus.STIMULI:
            for kind in stimulus.RECORDS:
                for shape in SWEEP_SHAPE:
                    cells = [knots_cell([result[name, kind, hits, shape, spacing] for result in results])
                             for spacing in SPACINGS]
                    rows.append(f"| {name} | {kind} | {shape} | " + " | ".join(cells) + " |")
        header = " | ".join(f"{spacing} codes" for spacing in SPACINGS)
        tables.append(f"The following table gives the error at {hits} hits a code, median (p90) in LSB.\n\n"
                      f"| Stimulus | Record | Alpha shape | {header} |\n"
                      f"|---|---|---|{'---|' * len(SPACINGS)}\n" + "\n".join(rows))
    agreement = ", the same" if best == usersmile.KNOT_TRAVEL else ", which is not the sweep's least"
    wide = sorted({(spacing, name) for result in results for (name, _, _, _, spacing), value in result.items()
                   if np.isfinite(value) and value > WIDE_ERROR})
    if wide:
        misfit = ("Records that the estimator accepted with an error above "
                  f"{WIDE_ERROR} LSB came from " + ", ".join(f"{spacing} codes on the {name}" for spacing, name in wide)
                  + ". The residual check refuses a stimulus that the spline cannot follow at all, but not a "
                  "spacing that trades part of the stimulus against the segment values.")
    else:
        misfit = f"No record that the estimator accepted had an error above {WIDE_ERROR} LSB."
    score_text = ", ".join(f"{spacing} codes {'refused a record' if not np.isfinite(score) else f'{score:.2f}'}"
                           for spacing, score in scores.items())
    return f"""# Knot spacing of the conversion form

Generated by `make usersmile-knots` (model/record.py) on commit {commit} from the model; do not edit by hand.

## 1. Conditions

The conversion form of the USER-SMILE estimator fits the stimulus as a cubic B-spline in time whose knots are spaced by the stimulus's own travel. This sweep runs the spacings {', '.join(str(spacing) for spacing in SPACINGS)} codes on three stimuli: the ramp bowed by 27x^2(x-1) LSB, which is a cubic in time and fits every spacing exactly, an RC charge over {stimulus.RC_TIMES:.0f} time constants from {stimulus.RC_SPAN[0]:.0f} to {stimulus.RC_SPAN[1]:.0f} LSB, and a sinusoidal drift of {stimulus.DRIFT_TURNS} periods between {stimulus.DRIFT_MID - stimulus.DRIFT_SWING:.0f} and {stimulus.DRIFT_MID + stimulus.DRIFT_SWING:.0f} LSB. The last two are no polynomial. Each runs on the two-ramp and the alternating record at {', '.join(str(hits) for hits in SWEEP_HITS)} hits a code (counted in pairs), with the linear and step alpha shapes of {selftest.ROW_ALPHA_PP} LSB peak to peak and {selftest.ROW_NOISE} LSB rms added noise.

Every record is one mismatch sample at the kit's unit sigma of {100 * KIT_SIGMA:.3f} %. The error is the largest |INL_estimated - INL_histogram| over codes 1 to 1023, as in the distribution record. Seeds 0 to {seeds - 1} set the mismatch, and the seed plus 1000000 sets the noise. A record that the estimator refuses, because its residual shows a stimulus that the spline does not follow, is counted as refused.

## 2. Results

{chr(10).join(chr(10) + table + chr(10) for table in tables).strip()}

## 3. Reading

Summed over the two stimuli that are no polynomial, both records, every hit count and both shapes, the median errors are: {score_text}. The least is at {best} codes of travel between knots. The estimator uses {usersmile.KNOT_TRAVEL:.0f} codes{agreement}.

{misfit}
"""


# ---------------------------------------------------------------- linearity
def linearity_sample(item):
    sigma, seed = item
    converter = Converter.from_units(unit_capacitances(sigma, np.random.default_rng(seed)),
                                     noise_lsb=SAMPLE_NOISE, decision_noise_lsb=DECISION_NOISE)
    record = linearity.ramp(converter, seed=1_000_000 + seed)
    return (float(np.abs(record.inl[1:]).max()), float(np.abs(record.dnl[1:-1]).max()),
            linearity.sndr(converter, seed=2_000_000 + seed),
            float(np.any(record.counts[1:-1] == 0)))


def linearity_page(samples, jobs, commit):
    sources = [(KIT_SIGMA, "kit's MIM matching figure")]
    rows, reading = [], []
    for sigma, source in sources:
        results = np.array(_pool(linearity_sample, [(sigma, seed) for seed in range(samples)], jobs))
        inl, dnl, sndr = summary(results[:, 0], 0.5), summary(results[:, 1], DNL_LIMIT), \
            summary(-results[:, 2], -SNDR_LIMIT)
        label = f"{100 * sigma:.2f} % ({source})"
        rows.append(f"| {label} | INL, LSB | {inl['median']:.3f} | {inl['p90']:.3f} | {inl['max']:.3f} | |")
        rows.append(f"| {label} | DNL, LSB | {dnl['median']:.3f} | {dnl['p90']:.3f} | {dnl['max']:.3f} "
                    f"| {100 * dnl['above']:.1f} % above {DNL_LIMIT} |")
        rows.append(f"| {label} | SNDR, dB | {-sndr['median']:.2f} | {-sndr['p90']:.2f} | {-sndr['max']:.2f} "
                    f"| {100 * sndr['above']:.1f} % below {SNDR_LIMIT:.0f} |")
        reading.append(
            f"At {100 * sigma:.2f} % the DNL stays within {DNL_LIMIT} LSB on "
            f"{100 * (1 - dnl['above']):.1f} % of the samples and the SNDR reaches {SNDR_LIMIT:.0f} dB "
            f"on {100 * (1 - sndr['above']):.1f} %. A code is missing in {100 * results[:, 3].mean():.1f} % "
            f"of the samples.")

    table = "\n".join(rows)
    return f"""# Full-record linearity under mismatch

Generated by `make linearity-record` (model/record.py) on commit {commit} from the model; do not edit by hand.

## 1. Conditions

Each sample draws every unit of the array on its own. It converts a dense ramp of {linearity.RAMP_HITS} hits a code, for the INL against the line through the first and last transitions and the DNL over codes 1 to 1022, and a coherent sine of {linearity.SINE_SAMPLES} samples and {linearity.SINE_CYCLES} cycles at {linearity.SINE_AMPLITUDE:.0f} LSB amplitude about mid-scale. Comparator noise of {DECISION_NOISE} LSB rms is added to every decision and kT/C noise of {SAMPLE_NOISE} LSB rms to every sample, as the architecture's budget gives them. Seeds 0 to {samples - 1} set the mismatch.

The unit sigma is {100 * KIT_SIGMA:.3f} %, the kit's MIM matching figure of 0.47 % um over the 1.65 um side of the unit after the nominal width bias.

## 2. Results

The following table gives the largest |INL| and |DNL| and the SNDR of {samples} samples at each sigma. The p90 column of SNDR is the tenth percentile, so 90 % of samples are at or above it.

| Unit sigma | Figure | Median | p90 | Worst | Against the stretch row |
|---|---|---|---|---|---|
{table}

## 3. Reading

{chr(10).join(chr(10) + line for line in reading).strip()}
"""


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("distribution", "knots", "linearity"))
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("commit")
    parser.add_argument("--seeds", type=int, default=None)
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    if options.jobs > 2:
        parser.error("at most 2 jobs")

    if options.record == "distribution":
        page = distribution_page(options.seeds or 500, options.jobs, options.commit)
    elif options.record == "knots":
        page = knots_page(options.seeds or 100, options.jobs, options.commit)
    else:
        page = linearity_page(options.samples, options.jobs, options.commit)
    options.out.write_text(page)
    print(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
