# ============================================================================
# usersmile.py  USER-SMILE estimator, 4-3-3 segmented INL model
# ============================================================================
#
# Equations from "USER-SMILE: Ultrafast Stimulus Error Removal and Segmented
# Model Identification of Linearity Errors for ADC Built-in Self-Test",
# IEEE Transactions on Circuits and Systems I, Section II. For a pair with
# plain code C2 and shifted code C1 of one level (the pair form, equation 9),
#
#     alpha + n = C1 - C2 + mid(C1) - mid(C2),   mid(C) = (INL(C) + INL(C+1)) / 2
#     INL(C)    = E_M(C_MSB) + E_I(C_ISB) + E_L(C_LSB)
#
# solved for the segment errors and alpha by least squares with
# INL(0) = INL(1023) = 0 (Section II-C). The conversion form writes one
# equation for every conversion j at time t_j with shift flag s_j,
#
#     C_j = x(t_j) + alpha s_j - mid(C_j) + n_j
#
# with the stimulus x(t) a cubic B-spline in time, solved together with the
# same pinned segment errors and alpha.

import dataclasses

import numpy as np

from .converter import CODES, SHIFT_UNITS, TOP_CODE

MSB_BITS, ISB_BITS, LSB_BITS = 4, 3, 3
MSB_COUNT = 1 << MSB_BITS     # 16
ISB_COUNT = 1 << ISB_BITS     # 8
LSB_COUNT = 1 << LSB_BITS     # 8
SEGMENTS  = MSB_COUNT + ISB_COUNT + LSB_COUNT


@dataclasses.dataclass(frozen=True, eq=False)
class Estimate:
    inl:          np.ndarray    # 1024 codes, LSB
    alpha:        float         # LSB
    msb:          np.ndarray    # E_M, 16 values
    isb:          np.ndarray    # E_I, 8 values
    lsb:          np.ndarray    # E_L, 8 values
    pairs:        int           # pairs used, or conversions in the conversion form
    residual_rms: float         # rms of n in LSB
    selector:     np.ndarray    # INL from the unknowns, 1024 rows
    covariance:   np.ndarray    # (D^T D)^-1 of the unknowns
    form:         str = "pairs"                      # "pairs" or "conversions"
    knots:        np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))

    def noise_sigma(self, noise_lsb):
        """rms of n for this form with noise_lsb rms added to every conversion."""
        return noise_sigma(noise_lsb) if self.form == "pairs" else conversion_sigma(noise_lsb)

    def sigma(self, noise_rms=None, transform=None):
        """rms error of each INL(C) from noise, Section III-B equation (24).

        noise_rms is the rms of n; the fit's own residual is used without it.
        transform maps the INL first, for example to another end-point line.
        """
        rms = self.residual_rms if noise_rms is None else noise_rms
        rows = self.selector if transform is None else transform @ self.selector
        return rms * np.sqrt(np.einsum("ij,jk,ik->i", rows, self.covariance, rows))

    def segment_sigma(self, noise_rms=None):
        """rms error from noise of E_M, E_I and E_L, 32 values; the pinned ones are 0."""
        rms = self.residual_rms if noise_rms is None else noise_rms
        rows = np.zeros((SEGMENTS, self.covariance.shape[0]))
        rows[:, :BASIS.shape[1]] = BASIS
        return rms * np.sqrt(np.maximum(np.einsum("ij,jk,ik->i", rows, self.covariance, rows), 0.0))

    @property
    def segments(self):
        return np.concatenate([self.msb, self.isb, self.lsb])


# ---------------------------------------------------------------- segment map
def segment_matrix(codes):
    """One row a code with a 1 in its MSB, ISB and LSB columns."""
    codes = np.asarray(codes, dtype=np.int64)
    rows = np.zeros((codes.size, SEGMENTS))
    index = np.arange(codes.size)
    rows[index, codes >> (ISB_BITS + LSB_BITS)] = 1.0
    rows[index, MSB_COUNT + ((codes >> LSB_BITS) & (ISB_COUNT - 1))] = 1.0
    rows[index, MSB_COUNT + ISB_COUNT + (codes & (LSB_COUNT - 1))] = 1.0
    return rows


def _pinned_basis():
    """Segment errors from the free unknowns, as columns of a null space.

    E_M(0), E_I(0) and E_L(0) are held at 0: the three constants cancel in
    every pair and their sum is INL(0). INL(1023) = 0 fixes the slope, which
    alpha would otherwise trade against.
    """
    constraints = np.zeros((5, SEGMENTS))
    constraints[0, 0] = 1.0
    constraints[1, MSB_COUNT] = 1.0
    constraints[2, MSB_COUNT + ISB_COUNT] = 1.0
    constraints[3] = segment_matrix([TOP_CODE])[0]

    # A pair sees a code only through (INL(C) + INL(C+1)) / 2, which is blind
    # to an INL that alternates from code to code (the weight error of bot0).
    # Its part of E_L is held at 0, because with it free the slope and that
    # pattern fit every record exactly with alpha at 0.
    constraints[4, MSB_COUNT + ISB_COUNT:] = (-1.0) ** np.arange(LSB_COUNT)

    _, _, rows = np.linalg.svd(constraints)
    return rows[len(constraints):].T


BASIS      = _pinned_basis()
UNKNOWNS   = BASIS.shape[1] + 1    # segment errors and alpha
CODE_BASIS = segment_matrix(np.arange(CODES)) @ BASIS


# ---------------------------------------------------------------- record checks
def _record(name, codes):
    codes = np.asarray(codes)
    if codes.ndim != 1:
        raise ValueError(f"{name} codes must be one list")
    if codes.dtype.kind in "fc":
        if np.any(np.isnan(codes)):
            raise ValueError(f"{name} codes hold NaN")
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError(f"{name} codes are not integers")
        codes = codes.real.astype(np.int64)
    elif codes.dtype.kind not in "iu":
        raise ValueError(f"{name} codes are not integers ({codes.dtype})")
    if codes.size and (codes.min() < 0 or codes.max() > TOP_CODE):
        raise ValueError(f"{name} code outside 0..{TOP_CODE}")
    return codes.astype(np.int64)


def usable_pairs(plain, shifted):
    """Checked codes with clipped pairs dropped."""
    plain, shifted = _record("plain", plain), _record("shifted", shifted)
    if plain.size != shifted.size:
        raise ValueError(f"record truncated: {plain.size} plain and {shifted.size} shifted codes")
    if plain.size < UNKNOWNS:
        raise ValueError(f"record of {plain.size} pairs is shorter than the {UNKNOWNS} unknowns")
    keep = (plain > 0) & (plain < TOP_CODE) & (shifted > 0) & (shifted < TOP_CODE)
    if keep.sum() < UNKNOWNS:
        raise ValueError(f"only {keep.sum()} pairs without a clipped code, {UNKNOWNS} unknowns")
    return plain[keep], shifted[keep]


# ---------------------------------------------------------------- estimator
def midpoint_rows(codes):
    return 0.5 * (segment_matrix(codes) + segment_matrix(codes + 1))


def _solve(design, target, equations, form, alpha_given=None, knots=None):
    """Least squares for [segment errors, alpha, stimulus], and the Estimate.

    The first BASIS columns of design are the free segment errors; alpha is
    the next column unless alpha_given holds it. Further columns (the
    stimulus spline) are not part of the INL.
    """
    # normal equations on unit-scaled columns; a column that the record never
    # reaches makes them singular
    scale = np.sqrt(np.einsum("ij,ij->j", design, design))
    if np.any(scale == 0):
        raise ValueError("the record does not reach every segment, so the INL model is not determined")
    normal = (design.T @ design) / np.outer(scale, scale)
    eigen = np.linalg.eigvalsh(normal)
    if eigen[0] < 1e-10 * eigen[-1]:
        raise ValueError("the record does not reach every segment, so the INL model is not determined")
    solution = np.linalg.solve(normal, (design.T @ target) / scale) / scale
    residual = target - design @ solution
    degrees = max(equations - design.shape[1], 1)
    residual_rms = float(np.sqrt(residual @ residual / degrees))

    # full INL
    free = BASIS.shape[1]
    segments = BASIS @ solution[:free]
    code_rows = segment_matrix(np.arange(CODES))
    inl = code_rows @ segments
    solved_alpha = float(solution[free]) if alpha_given is None else float(alpha_given)

    # noise gain of each INL(C)
    selector = np.zeros((CODES, design.shape[1]))
    selector[:, :free] = code_rows @ BASIS
    covariance = np.linalg.inv(normal) / np.outer(scale, scale)

    estimate_ = Estimate(inl=inl, alpha=solved_alpha,
                         msb=segments[:MSB_COUNT],
                         isb=segments[MSB_COUNT:MSB_COUNT + ISB_COUNT],
                         lsb=segments[MSB_COUNT + ISB_COUNT:],
                         pairs=int(equations), residual_rms=residual_rms,
                         selector=selector, covariance=covariance, form=form,
                         knots=np.zeros(0) if knots is None else knots)
    return estimate_, residual


def estimate(plain, shifted, alpha=None):
    """Segment errors, alpha and the full INL from plain and shifted codes (pair form).

    With alpha given it is held, not solved; that serves to show what a wrong
    alpha does to the INL.
    """
    plain, shifted = usable_pairs(plain, shifted)

    # equation rows, one for each distinct pair weighted by its count
    pairs, counts = np.unique(plain * CODES + shifted, return_counts=True)
    plain_codes, shifted_codes = pairs // CODES, pairs % CODES
    weight = np.sqrt(counts)[:, None]
    design = (midpoint_rows(shifted_codes) - midpoint_rows(plain_codes)) @ BASIS
    target = (plain_codes - shifted_codes).astype(float)
    if alpha is None:
        design = np.hstack([design, -np.ones((pairs.size, 1))])
    else:
        target = target + alpha
    design, target = weight * design, weight[:, 0] * target
    return _solve(design, target, plain.size, "pairs", alpha)[0]


def noise_sigma(noise_lsb):
    """rms of n for a pair: two conversions of noise and quantisation, Section II-B."""
    return float(np.sqrt(2.0 * (noise_lsb**2 + 1.0 / 12.0)))


def conversion_sigma(noise_lsb):
    """rms of n for one conversion: its noise and its quantisation."""
    return float(np.sqrt(noise_lsb**2 + 1.0 / 12.0))


# ---------------------------------------------------------------- stimulus spline
# Knots are placed every KNOT_TRAVEL codes of the stimulus's own travel, never
# every so many conversions, because a field drift can take hundreds of
# conversions a code. 64 codes is one MSB segment: a spline that bends faster
# would take up the segment pattern, and one that bends slower leaves the bend
# of a smooth stimulus that is no polynomial in the residual. The sweep of
# model/record.py (doc/usersmile-knots.md) chose it.
KNOT_TRAVEL  = 64.0
TRAVEL_BLOCK = 16       # conversions a block mean in the travel estimate
TRAVEL_DEAD  = 2.0      # LSB the smoothed codes must move before travel counts
FOLLOW_TRAVEL = 16.0    # codes of travel a block in the residual check
FOLLOW_RATIO  = 3.0     # block rms over the median block rms that refuses a record
FOLLOW_FLOOR  = 1.5     # LSB rms below which no block refuses a record


def stimulus_travel(times, levels):
    """Cumulative travel of the smoothed levels, at each block's mean time.

    Block means of TRAVEL_BLOCK conversions suppress the noise, and travel
    counts only once the mean has moved TRAVEL_DEAD LSB from where it last
    counted, so noise adds none and a turning point loses under TRAVEL_DEAD.
    """
    order = np.argsort(times, kind="stable")
    times, levels = np.asarray(times, float)[order], np.asarray(levels, float)[order]
    blocks = max(1, times.size // TRAVEL_BLOCK)
    edges = np.linspace(0, times.size, blocks + 1).astype(int)
    sizes = np.diff(edges)
    block_time = np.add.reduceat(times, edges[:-1]) / sizes
    block_level = np.add.reduceat(levels, edges[:-1]) / sizes
    travel = np.zeros(blocks)
    anchor = block_level[0]
    for index in range(1, blocks):
        moved = abs(block_level[index] - anchor)
        travel[index] = travel[index - 1]
        if moved >= TRAVEL_DEAD:
            travel[index] += moved
            anchor = block_level[index]
    return block_time, travel


def travel_knots(times, levels, spacing=KNOT_TRAVEL):
    """Knot times, ends included, about spacing codes of stimulus travel apart,
    and the travel at each of the given times."""
    if not spacing > 0:
        raise ValueError("the knot spacing must be a positive travel in codes")
    times = np.asarray(times, dtype=float)
    block_time, travel = stimulus_travel(times, levels)
    intervals = max(1, int(round(travel[-1] / spacing)))
    marks = travel[-1] * np.arange(1, intervals) / intervals
    inner = np.interp(marks, travel, block_time) if intervals > 1 else np.zeros(0)
    knots = np.concatenate(([times.min()], inner, [times.max()]))
    return knots, np.interp(times, block_time, travel)


def bspline_basis(times, knots):
    """Cubic B-spline basis at times for knots (ends included), one column a function."""
    times = np.asarray(times, dtype=float)
    knots = np.asarray(knots, dtype=float)
    if knots.size < 2 or np.any(np.diff(knots) <= 0):
        raise ValueError("spline knots must rise")
    padded = np.concatenate((np.repeat(knots[0], 3), knots, np.repeat(knots[-1], 3)))

    # degree 0, with the last interval closed at the end; one row a function
    span = np.clip(np.searchsorted(knots, times, side="right") - 1, 0, knots.size - 2) + 3
    basis = np.zeros((padded.size - 1, times.size))
    basis[span, np.arange(times.size)] = 1.0

    # Cox-de Boor recursion
    for degree in range(1, 4):
        grown = np.zeros((padded.size - 1 - degree, times.size))
        for index in range(grown.shape[0]):
            left = padded[index + degree] - padded[index]
            right = padded[index + degree + 1] - padded[index + 1]
            if left > 0:
                grown[index] += (times - padded[index]) / left * basis[index]
            if right > 0:
                grown[index] += (padded[index + degree + 1] - times) / right * basis[index + 1]
        basis = grown
    return basis.T


# ---------------------------------------------------------------- conversion form
def usable_conversions(codes, shifted, times):
    """Checked conversions with clipped codes dropped."""
    codes = _record("conversion", codes)
    shifted = np.asarray(shifted)
    times = np.asarray(times)
    if shifted.shape != codes.shape or times.shape != codes.shape:
        raise ValueError(f"record truncated: {codes.size} codes, {shifted.size} shift flags "
                         f"and {times.size} times")
    if shifted.dtype.kind not in "biu" or np.any((shifted != 0) & (shifted != 1)):
        raise ValueError("shift flags must be 0 or 1")
    if times.dtype.kind not in "iuf" or not np.all(np.isfinite(times)):
        raise ValueError("conversion times are not finite numbers")
    keep = (codes > 0) & (codes < TOP_CODE)
    if keep.sum() < 4 * UNKNOWNS:
        raise ValueError(f"only {keep.sum()} conversions without a clipped code")
    if not (np.any(shifted[keep] == 1) and np.any(shifted[keep] == 0)):
        raise ValueError("the record needs plain and shifted conversions")
    return codes[keep], shifted[keep].astype(float), times[keep].astype(float)


def _follow_check(times, travel, residual):
    """Refuse a record whose stimulus the spline did not follow, from its residual.

    Blocks span FOLLOW_TRAVEL codes of travel, so that the quantisation of a
    wide code averages out in each, and a dwell at one level is one block.
    """
    block = np.floor(travel / FOLLOW_TRAVEL).astype(np.int64)
    counts = np.bincount(block)
    used = counts > 0
    rms = np.sqrt(np.bincount(block, weights=residual**2)[used] / counts[used])
    typical = float(np.median(rms))
    worst = int(np.argmax(rms))
    if rms[worst] > max(FOLLOW_RATIO * typical, FOLLOW_FLOOR):
        where = times[block == np.nonzero(used)[0][worst]]
        raise ValueError(
            f"the stimulus moves faster than the spline can follow near t = {where.min():.6g} to "
            f"{where.max():.6g}: residual {rms[worst]:.2f} LSB rms there against {typical:.2f} LSB rms typical")


def estimate_conversions(codes, shifted, times, alpha=None, spacing=KNOT_TRAVEL):
    """Segment errors, alpha and the full INL from every conversion (conversion form).

    codes, shifted (0 or 1) and times hold one entry a conversion; times are
    in any unit and may repeat, as in the two-ramp record. With alpha given
    it is held, not solved.
    """
    codes, shifted, times = usable_conversions(codes, shifted, times)

    # stimulus spline on the travel of the codes less the nominal shift
    knots, travel = travel_knots(times, codes - SHIFT_UNITS * shifted, spacing)
    spline = bspline_basis(times, knots)

    # C_j = x(t_j) + alpha s_j - mid(C_j)
    columns = [-0.5 * (CODE_BASIS[codes] + CODE_BASIS[codes + 1])]
    target = codes.astype(float)
    if alpha is None:
        columns.append(shifted[:, None])
    else:
        target = target - alpha * shifted
    columns.append(spline)
    design = np.hstack(columns)

    result, residual = _solve(design, target, codes.size, "conversions", alpha, knots)
    _follow_check(times, travel, residual)
    return result
