"""The Magic layout generator refuses a sizing file it cannot draw.

Each case copies layout/ and one sizing file into a fresh root, runs the
generator there as `make layout` does, and expects exit status 1, the reason
on stderr and no GDS. One case with the committed sizing shows that the same
harness does build a GDS.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/nand2_comparator/sizing.json"
CASES = Path(__file__).resolve().parent / "cases"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"

def _run_generator(root: Path, sizing_text: str | None):
    shutil.copytree(ROOT / "layout", root / "layout")
    design = root / "designs/nand2_comparator"
    design.mkdir(parents=True)
    if sizing_text is not None:
        (design / "sizing.json").write_text(sizing_text)
    assert shutil.which("magic"), "magic is not on PATH"
    assert MAGICRC.is_file(), f"{MAGICRC} is missing: PDK_ROOT must name the kit folder"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/nand2_comparator.tcl"],
        cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
    )
    return result, root / "build/layout/nand2_comparator.gds"


def _edited(changes):
    sizing = json.loads(SIZING.read_text())
    for (gate, kind, key), value in changes.items():
        sizing["gates"][gate][kind][key] = value
    return json.dumps(sizing, indent=2)


def test_committed_sizing_builds_a_gds(tmp_path):
    result, gds = _run_generator(tmp_path, SIZING.read_text())
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0
    assert "nand2_comparator:" in result.stdout


@pytest.mark.parametrize(
    "text, reason",
    [
        (None, r"sizing\.json is missing or unreadable"),
        ((CASES / "sizing_truncated.json").read_text(), r"is not valid JSON"),
        ('{"cell": "nand2_comparator"}', r'has no "gates" object'),
    ],
    ids=["missing", "truncated", "no_gates"],
)
def test_unreadable_sizing_fails(tmp_path, text, reason):
    result, gds = _run_generator(tmp_path, text)
    assert result.returncode == 1
    assert "nand2_comparator layout failed" in result.stderr
    assert re.search(reason, result.stderr), result.stderr
    assert not gds.exists()


# Each change is one step of the 5 nm grid past a kit minimum, or a value of the
# wrong type. I2 and I3 are changed together so that only the limit is tested.
@pytest.mark.parametrize(
    "changes, reason",
    [
        ({("I2", "nmos", "w"): 0.415, ("I3", "nmos", "w"): 0.415}, r"I2 nmos finger width 0\.415 um is under 0\.42"),
        ({("I0", "nmos", "w"): 0.835, ("I0", "nmos", "nf"): 2, ("I1", "nmos", "w"): 0.835,
          ("I1", "nmos", "nf"): 2}, r"I0 nmos finger width 0\.4175 um is under 0\.42"),
        ({("I6", "pmos", "l"): 0.145, ("I7", "pmos", "l"): 0.145}, r"I6 pmos length 0\.145 um is under 0\.15"),
        ({("I4", "nmos", "nf"): 1.5, ("I5", "nmos", "nf"): 1.5}, r"I4 nmos nf must be a positive whole number"),
        ({("I2", "pmos", "w"): "wide", ("I3", "pmos", "w"): "wide"}, r'I2 pmos needs a number for "w"'),
    ],
    ids=["finger_w", "finger_w_nf2", "pmos_l", "nf_fraction", "w_text"],
)
def test_size_past_a_limit_fails(tmp_path, changes, reason):
    result, gds = _run_generator(tmp_path, _edited(changes))
    assert result.returncode == 1
    assert re.search(reason, result.stderr), result.stderr
    assert not gds.exists()
