"""LAPSE, the latch and pair sizing engine for clocked comparators."""

import os

# numpy picks its vector kernels by the host's CPU, and their last bits steer the sizing
# solve: its first model solve gave three different sizings with the AVX-512, AVX2 and
# SSE4.2 kernels. The AVX2 kernels are used on every host that has them, so the committed
# sizing comes out again. This must run before numpy is first imported.
os.environ.setdefault("NPY_DISABLE_CPU_FEATURES", "X86_V4 AVX512_ICL AVX512_SPR")
