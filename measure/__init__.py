import os

# One thread a run: this machine's BLAS otherwise starts a spinning thread per
# core for every small least-squares solve.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from measure.waveform import MeasureError, read_waveform, clock_falls, sample_bits

__all__ = ["MeasureError", "read_waveform", "clock_falls", "sample_bits"]
