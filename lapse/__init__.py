"""LAPSE, the latch and pair sizing engine for clocked comparators."""

import os

# numpy picks its vector kernels by the host's CPU, and their last bits steer the sizing
# solve: its first model solve gave three different sizings with the AVX-512, AVX2 and
# SSE4.2 kernels. The AVX2 kernels are used on every host that has them, so the committed
# sizing comes out again. The same holds for the kernels of numpy's OpenBLAS: on an AMD
# EPYC host with AVX-512 it picked its SkylakeX kernels, and the first solve ended after
# 136 model evaluations at another sizing, where the Haswell and Zen kernels give the
# committed one after 332 (2026-12-26). This must run before numpy is first imported.
os.environ.setdefault("NPY_DISABLE_CPU_FEATURES", "X86_V4 AVX512_ICL AVX512_SPR")
os.environ.setdefault("OPENBLAS_CORETYPE", "Haswell")
