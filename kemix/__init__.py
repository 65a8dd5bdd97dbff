"""Measurement code for the kemix receiver benches."""

import os

# The matrices here are small and benches run side by side, so BLAS gets one thread.
# OpenBLAS's own threads took ten times the CPU and longer to finish.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
