# ============================================================================
# usersmile.py  USER-SMILE estimator, 4-3-3 segmented INL model
# ============================================================================
#
# Equations from "USER-SMILE: Ultrafast Stimulus Error Removal and Segmented
# Model Identification of Linearity Errors for ADC Built-in Self-Test",
# IEEE Transactions on Circuits and Systems I, Section II. For a pair with
# plain code C2 and shifted code C1 of one level,
#
#     alpha + n = C1 - C2 + mid(C1) - mid(C2),   mid(C) = (INL(C) + INL(C+1)) / 2
#     INL(C)    = E_M(C_MSB) + E_I(C_ISB) + E_L(C_LSB)
#
# solved for the segment errors and alpha by least squares with
# INL(0) = INL(1023) = 0 (Section II-C).

import dataclasses

import numpy as np

from .converter import CODES, TOP_CODE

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
    pairs:        int           # pairs used
    residual_rms: float         # rms of n in LSB
    selector:     np.ndarray    # INL from the unknowns, 1024 rows
    covariance:   np.ndarray    # (D^T D)^-1 of the unknowns

    def sigma(self, noise_rms=None, transform=None):
        """rms error of each INL(C) from noise, Section III-B equation (24).

        noise_rms is the rms of n; the fit's own residual is used without it.
        transform maps the INL first, for example to another end-point line.
        """
        rms = self.residual_rms if noise_rms is None else noise_rms
        rows = self.selector if transform is None else transform @ self.selector
        return rms * np.sqrt(np.einsum("ij,jk,ik->i", rows, self.covariance, rows))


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


BASIS    = _pinned_basis()
UNKNOWNS = BASIS.shape[1] + 1    # segment errors and alpha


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


def estimate(plain, shifted, alpha=None):
    """Segment errors, alpha and the full INL from plain and shifted codes.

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

    # least squares
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the record does not reach every segment, so the INL model is not determined")
    residual = target - design @ solution
    degrees = max(plain.size - design.shape[1], 1)
    residual_rms = float(np.sqrt(residual @ residual / degrees))

    # full INL
    segments = BASIS @ solution[:BASIS.shape[1]]
    code_rows = segment_matrix(np.arange(CODES))
    inl = code_rows @ segments
    solved_alpha = float(solution[-1]) if alpha is None else float(alpha)

    # noise gain of each INL(C)
    selector = code_rows @ BASIS
    if alpha is None:
        selector = np.hstack([selector, np.zeros((CODES, 1))])
    covariance = np.linalg.inv(design.T @ design)

    return Estimate(inl=inl, alpha=solved_alpha,
                    msb=segments[:MSB_COUNT],
                    isb=segments[MSB_COUNT:MSB_COUNT + ISB_COUNT],
                    lsb=segments[MSB_COUNT + ISB_COUNT:],
                    pairs=int(plain.size), residual_rms=residual_rms,
                    selector=selector, covariance=covariance)


def noise_sigma(noise_lsb):
    """rms of n for a pair: two conversions of noise and quantisation, Section II-B."""
    return float(np.sqrt(2.0 * (noise_lsb**2 + 1.0 / 12.0)))
