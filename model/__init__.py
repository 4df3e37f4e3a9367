import os

# One thread a run: this machine's BLAS otherwise starts a spinning thread per
# core for every small solve.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
