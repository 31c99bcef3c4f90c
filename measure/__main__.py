# ----------------------------------------------------------------------------
# __main__.py: entry point for python -m measure
# ----------------------------------------------------------------------------

import os
import sys

# One core per run. The BLAS pools are sized when numpy loads, so the
# limits are set before anything imports it.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from .cli import main  # noqa: E402

sys.exit(main())
