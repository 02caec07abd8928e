import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/nand2_comparator/held.spice"
NETLIST = ROOT / "designs/nand2_comparator/nand2_comparator.spice"


def _run(tmp_path, process, temp, vdd, overlap):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    text = DECK.read_text()
    edits = [
        (r"(combined/sky130\.lib\.spice) tt", rf"\1 {process}"),
        (r"\.include \.\./\.\./designs/nand2_comparator/nand2_comparator\.spice", f".include {NETLIST}"),
        (r"\.param vdd=1\.8\n", f".param vdd={vdd}\n.temp {temp}\n"),
        (r"\.param tover=50p", f".param tover={overlap}"),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        assert count == 1, f"the deck no longer has {pattern}"
    deck = tmp_path / "held.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    found = re.findall(r"^held_lost\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    return float(found[0])


def test_every_large_decision_is_held_at_the_design_overlap(tmp_path):
    assert _run(tmp_path, "fs", 125, 1.98, "50p") == 0


def test_clock_falling_before_clkn_rises_loses_decisions(tmp_path):
    # Schematic runs of the held-overlap study lost decisions at fs, 125 degC, 1.98 V
    # once CLK fell 80 ps or more before CLKN rose; 120 ps leaves a margin.
    assert _run(tmp_path, "fs", 125, 1.98, "-120p") >= 1
