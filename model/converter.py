# ============================================================================
# converter.py  SAR converter in LSB units with its error terms
# ============================================================================

import dataclasses

import numpy as np

BITS        = 10
CODES       = 1 << BITS
TOP_CODE    = CODES - 1
WEIGHTS     = 2 ** np.arange(BITS - 1, -1, -1)   # bot9 .. bot0
SHIFT_UNITS = 61

# Window of the specification's alpha row (5 % to 89 % of full scale). Each
# shape has exactly alpha_pp peak to peak inside it.
ALPHA_WINDOW = (0.05, 0.89)
ALPHA_SHAPES = ("constant", "linear", "step")


# ---------------------------------------------------------------- mismatch
@dataclasses.dataclass(frozen=True, eq=False)
class Capacitances:
    bits:  np.ndarray    # bot9 .. bot0
    dummy: float         # botd
    shift: float         # bots


def unit_capacitances(sigma, rng, shift_units=SHIFT_UNITS, unit=1.0):
    """Draw every unit of the array with relative sigma; each group sums its units."""
    units = unit * (1.0 + sigma * rng.standard_normal(TOP_CODE + 1 + shift_units))
    edges = np.concatenate(([0], np.cumsum(WEIGHTS)))
    bits = np.array([units[edges[i]:edges[i + 1]].sum() for i in range(BITS)])
    return Capacitances(bits=bits, dummy=float(units[TOP_CODE]),
                        shift=float(units[TOP_CODE + 1:].sum()))


# ---------------------------------------------------------------- error tables
def _driver_table(driver):
    if driver is None:
        return np.zeros(CODES)
    if callable(driver):
        table = np.asarray(driver(np.arange(CODES)), dtype=float)
    else:
        table = np.asarray(driver, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise ValueError(f"driver error must give {CODES} finite values in LSB, one a code")
    return table


def _sampler_function(sampler):
    if sampler is None or callable(sampler):
        return sampler
    levels, errors = (np.asarray(column, dtype=float) for column in sampler)
    if levels.shape != errors.shape or levels.ndim != 1 or levels.size < 2:
        raise ValueError("sampler table must be two equal columns (level, error) in LSB")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors))):
        raise ValueError("sampler table holds a value that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("sampler table levels must rise")
    return lambda held: np.interp(held, levels, errors)


def alpha_shape(level, shape):
    """Shape of alpha(V), peak to peak 1 over the alpha window, level in LSB."""
    fraction = np.asarray(level, dtype=float) / CODES
    low, high = ALPHA_WINDOW
    if shape == "constant":
        return np.zeros_like(fraction)
    if shape == "linear":
        return (fraction - low) / (high - low) - 0.5
    if shape == "step":
        return np.where(fraction < 0.5, -0.5, 0.5)
    raise ValueError(f"alpha shape {shape!r} is not one of {', '.join(ALPHA_SHAPES)}")


# ---------------------------------------------------------------- converter
@dataclasses.dataclass(frozen=True, eq=False)
class Converter:
    """Binary bottom-plate SAR. Inputs, levels and errors are in LSB.

    One LSB is the mean unit, sum(bot9..bot0) / 1023, so the DAC spans exactly
    1023 LSB and its end-point INL is pinned at codes 0 and 1023.
    """

    weights:            np.ndarray                 # bot9 .. bot0 in LSB, summing to 1023
    dummy:              float  = 1.0               # botd in LSB
    alpha:              float  = float(SHIFT_UNITS)
    offset_lsb:         float  = 0.0
    noise_lsb:          float  = 0.0               # added to the held input, once a conversion
    decision_noise_lsb: float  = 0.0               # added to every comparator decision
    alpha_shape:        str    = "constant"
    alpha_pp:           float  = 0.0
    driver:             object = None              # e_d(code), 1024 values or a function
    sampler:            object = None              # e_s(level), a function or (levels, errors)
    top_ratio:          float  = float("nan")      # top-plate capacitance over the mean unit

    def __post_init__(self):
        weights = np.asarray(self.weights, dtype=float)
        if weights.shape != (BITS,) or not np.all(np.isfinite(weights)):
            raise ValueError(f"{BITS} finite bit weights are needed, bot9 first")
        if abs(weights.sum() - TOP_CODE) > 1e-6:
            raise ValueError("bit weights must sum to 1023 LSB; build from capacitances instead")
        if self.alpha_shape not in ALPHA_SHAPES:
            raise ValueError(f"alpha shape {self.alpha_shape!r} is not one of {', '.join(ALPHA_SHAPES)}")
        for name in ("dummy", "alpha", "offset_lsb", "noise_lsb", "decision_noise_lsb", "alpha_pp"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")
        if self.noise_lsb < 0 or self.decision_noise_lsb < 0:
            raise ValueError("noise must not be negative")
        object.__setattr__(self, "weights", weights)
        object.__setattr__(self, "_sampler", _sampler_function(self.sampler))

        # DAC levels of every code, driver error included
        bits = (np.arange(CODES)[:, None] >> np.arange(BITS - 1, -1, -1)) & 1
        levels = bits @ weights + _driver_table(self.driver)
        object.__setattr__(self, "levels", levels)

    # ------------------------------------------------------------ building
    @classmethod
    def from_capacitances(cls, bits, shift, dummy=None, top=None, alpha_extra_lsb=0.0,
                          offset_lsb=0.0, noise_lsb=0.0, decision_noise_lsb=0.0,
                          alpha_shape="constant", alpha_pp=0.0, driver=None, sampler=None):
        """Converter from capacitances in any one unit; only their ratios matter.

        Alpha is the shift capacitance over the mean unit, plus alpha_extra_lsb
        for terms that block runs add (top-switch leakage, driver settling).
        """
        bits = np.asarray(bits, dtype=float)
        if bits.shape != (BITS,) or np.any(bits <= 0):
            raise ValueError(f"{BITS} positive capacitances are needed, bot9 first")
        unit = bits.sum() / TOP_CODE
        return cls(weights=bits / unit,
                   dummy=1.0 if dummy is None else dummy / unit,
                   alpha=shift / unit + alpha_extra_lsb,
                   offset_lsb=offset_lsb, noise_lsb=noise_lsb,
                   decision_noise_lsb=decision_noise_lsb, alpha_shape=alpha_shape, alpha_pp=alpha_pp,
                   driver=driver, sampler=sampler,
                   top_ratio=float("nan") if top is None else top / unit)

    @classmethod
    def from_units(cls, capacitances, **options):
        return cls.from_capacitances(capacitances.bits, capacitances.shift,
                                     dummy=capacitances.dummy, **options)

    @classmethod
    def ideal(cls, shift_units=SHIFT_UNITS, **options):
        return cls(weights=WEIGHTS.astype(float), alpha=float(shift_units), **options)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    # ------------------------------------------------------------ gain
    @property
    def gain(self):
        """Sampled charge per LSB of input: all sampling plates over 1024 units."""
        return (self.weights.sum() + self.dummy) / CODES

    def top_step(self, vref):
        """Top-plate step of one LSB in volts; needs the top-plate capacitance."""
        if not np.isfinite(self.top_ratio):
            raise ValueError("the top-plate capacitance was not given")
        return vref / self.top_ratio

    def alpha_at(self, held):
        return self.alpha + self.alpha_pp * alpha_shape(held, self.alpha_shape)

    # ------------------------------------------------------------ conversion
    def convert(self, level, shifted=False, rng=None):
        """Codes of input levels in LSB (1024 LSB is VREF).

        shifted is one flag or one a level. The sampler error is taken before
        the shift is added, so both conversions of a pair carry it.
        """
        level = np.asarray(level, dtype=float)
        if (self.noise_lsb > 0 or self.decision_noise_lsb > 0) and rng is None:
            raise ValueError("a seeded numpy Generator is needed when noise is set")

        held = level if self._sampler is None else level + self._sampler(level)
        charge = held * self.gain + self.offset_lsb
        charge = charge + np.where(shifted, self.alpha_at(held), 0.0)
        if self.noise_lsb > 0:
            charge = charge + self.noise_lsb * rng.standard_normal(charge.shape)

        code = np.zeros(charge.shape, dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            decision = charge
            if self.decision_noise_lsb > 0:
                decision = charge + self.decision_noise_lsb * rng.standard_normal(charge.shape)
            code = np.where(decision >= self.levels[trial], trial, code)
        return code

    # ------------------------------------------------------------ static INL
    def static_inl(self):
        """End-point INL of the DAC levels, line through codes 1 and 1023."""
        levels = self.levels
        width = (levels[TOP_CODE] - levels[1]) / (TOP_CODE - 1)
        inl = (levels - levels[1]) / width - (np.arange(CODES) - 1)
        inl[0] = 0.0
        return inl
