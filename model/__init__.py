# ============================================================================
# __init__.py  ntcsar converter model and USER-SMILE estimator
# ============================================================================

from .converter import Capacitances, Converter, unit_capacitances
from .histogram import Linearity, endpoint, ramp_linearity, worst
from .linearity import dnl, inl, sndr
from .selftest import (alpha_error, reference_inl, sampler_inl, usersmile_error, usersmile_run,
                       usersmile_worst)
from .usersmile import Estimate, estimate
