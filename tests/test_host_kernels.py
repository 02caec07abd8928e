"""lapse keeps numpy on the same vector kernels on every host, so that lapse size writes
the committed sizing again on an AVX-512 machine."""
import os
import subprocess
import sys

from lapse.benches import ROOT

PROBE = ("import lapse, numpy\n"
         "from numpy._core._multiarray_umath import __cpu_features__ as features\n"
         "import os\n"
         "print(os.environ['NPY_DISABLE_CPU_FEATURES'], features['X86_V4'], features['AVX512_ICL'])\n")


def probe(environment):
    result = subprocess.run([sys.executable, "-c", PROBE], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def test_avx512_kernels_are_off_after_import():
    environment = {key: value for key, value in os.environ.items() if key != "NPY_DISABLE_CPU_FEATURES"}
    *disabled, x86_v4, icl = probe(environment)
    assert "X86_V4" in disabled and "AVX512_ICL" in disabled
    assert (x86_v4, icl) == ("False", "False")


def test_a_setting_of_the_caller_is_kept():
    environment = dict(os.environ, NPY_DISABLE_CPU_FEATURES="AVX512_SPR")
    assert probe(environment)[0] == "AVX512_SPR"
