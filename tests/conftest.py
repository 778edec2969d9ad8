# ----------------------------------------------------------------------------
# conftest.py : settings of every test session and worker
# ----------------------------------------------------------------------------

import os

# One BLAS thread for each process. The sizing runs take about twice the CPU
# time on OpenBLAS's own threads, and the workers already fill the cores.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(name, "1")
