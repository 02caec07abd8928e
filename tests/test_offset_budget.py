"""The offset budget of studies/offset_budget against a table worked out in the test."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from lapse.kit.sky130 import vth_sigma_v

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies/offset_budget/budget.py"
SIZING = ROOT / "designs/nand2_comparator/sizing.json"
GATES = ("I0", "I2", "I4", "I6", "I1")
DEVICES = ("p1", "p2", "n1", "n2")


def write_runs(folder, moved):
    """One result per run, the offset moved by moved[(gate, device)] mV from 1 mV."""
    (folder / "none").mkdir(parents=True)
    (folder / "none/result.txt").write_text("offset_mV = 1.0\n")
    for gate in GATES:
        for device in DEVICES:
            (folder / f"{gate}.{device}").mkdir()
            value = 1.0 + moved.get((gate, device), 0.0)
            (folder / f"{gate}.{device}/result.txt").write_text(f"offset_mV = {value}\n")


def run_budget(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--sizing", str(SIZING), "--runs",
                           str(folder), "--shift", "0.02"], capture_output=True, text=True,
                          cwd=ROOT)


def line_of(output, start):
    lines = [line for line in output.splitlines() if line.startswith(start)]
    assert len(lines) == 1, output
    return lines[0]


def total_of(output):
    return float(line_of(output, "Root sum of squares over all 32").split(":")[-1].split()[0])


def residual_of(output):
    """The I4 to I7 share as found, and referred to the model's I6 nMOS."""
    words = line_of(output, "Root sum of squares over I4 to I7").split(":")[-1].split()
    return float(words[0]), float(words[2])


def test_total_is_the_root_sum_of_squares(tmp_path):
    # I0's bottom nMOS moves 19 mV for a 20 mV shift, I2's pMOS on A -6 mV; I2 counts
    # twice, for itself and its mirror I3, and I0 once.
    write_runs(tmp_path, {("I0", "n2"): 19.0, ("I2", "p1"): -6.0})
    result = run_budget(tmp_path)
    assert result.returncode == 0, result.stderr
    gates = json.loads(SIZING.read_text())["gates"]
    input_part = 19.0 / 20.0 * vth_sigma_v("nmos", gates["I0"]["nmos_in"]["w"], gates["I0"]["nmos_in"]["l"]) * 1e3
    pmos_part = 6.0 / 20.0 * vth_sigma_v("pmos", gates["I2"]["pmos"]["w"], gates["I2"]["pmos"]["l"]) * 1e3
    expected = math.sqrt(input_part ** 2 + 2 * pmos_part ** 2)
    assert total_of(result.stdout) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second", [("I2", "I6"), ("I6", "I2")])
def test_larger_share_counts_the_same_in_both_orders(tmp_path, first, second):
    write_runs(tmp_path, {(first, "n1"): 4.0, (second, "n1"): 1.0})
    result = run_budget(tmp_path)
    assert result.returncode == 0, result.stderr
    gates = json.loads(SIZING.read_text())["gates"]
    shares = {gate: moved / 20.0 * vth_sigma_v("nmos", gates[gate]["nmos"]["w"],
                                              gates[gate]["nmos"]["l"]) * 1e3
              for gate, moved in ((first, 4.0), (second, 1.0))}
    expected = math.sqrt(2 * sum(share ** 2 for share in shares.values()))
    assert total_of(result.stdout) == pytest.approx(expected, abs=0.01)


def test_residual_counts_i4_to_i7_and_refers_it_to_the_model_size(tmp_path):
    # I6's top nMOS moves 4 mV and I2's pMOS -6 mV; only I6 and its mirror are residual
    write_runs(tmp_path, {("I6", "n1"): 4.0, ("I2", "p1"): -6.0})
    result = run_budget(tmp_path)
    assert result.returncode == 0, result.stderr
    size = json.loads(SIZING.read_text())["gates"]["I6"]["nmos"]
    share = 4.0 / 20.0 * vth_sigma_v("nmos", size["w"], size["l"]) * 1e3
    found, referred = residual_of(result.stdout)
    assert found == pytest.approx(math.sqrt(2) * share, abs=0.001)
    assert referred == pytest.approx(math.sqrt(2) * share * vth_sigma_v("nmos", 2.0, 0.15)
                                     / vth_sigma_v("nmos", size["w"], size["l"]), abs=0.001)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, {})
    (tmp_path / "I4.p2/result.txt").unlink()
    result = run_budget(tmp_path)
    assert result.returncode != 0
    assert "I4.p2/result.txt is missing" in result.stderr


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, {})
    (tmp_path / "I6.n2/result.txt").write_text("offset_mV = nan mV\n")
    result = run_budget(tmp_path)
    assert result.returncode != 0
    assert "I6.n2" in result.stderr
