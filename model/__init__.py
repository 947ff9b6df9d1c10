# ============================================================================
# __init__.py  ntcsar converter model and USER-SMILE estimator
# ============================================================================

from .converter import Capacitances, Converter, unit_capacitances
from .histogram import Linearity, endpoint, ramp_linearity, worst
from .usersmile import Estimate, estimate
