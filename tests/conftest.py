# ============================================================================
# conftest.py  shared pytest settings
# ============================================================================

import os

# BLAS is pinned to one thread before numpy loads. The model's small
# least-squares problems run several times slower threaded, and the project
# runs on two cores at most.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
