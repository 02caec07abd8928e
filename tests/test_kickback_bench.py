"""The kickback bench measures a known charge and a known capacitor ratio.

The stand-ins of tests/cases carry no device capacitance, so the column node holds
16 ccell + cextra, a row switching moves it by VDD ccell over that, and a current
pushed into VINP while CLK is high moves it by that charge over the same total.
"""
import json
import subprocess

import pytest

from test_bench_measurements import ROOT, run_bench

CLOCK = json.loads((ROOT / "designs/nand2_comparator/sizing.json").read_text())["clock"]
CLK_HIGH = (CLOCK["evaluate_ns"] + CLOCK["overlap_ns"]) * 1e-9
CELL = 12.5e-15
EXTRA = 40e-15
TOTAL = 16 * CELL + EXTRA
MAIN = {"vcm": 0.9}


def steps(log):
    return [float(line.split("=")[1]) for line in log.splitlines()
            if line.startswith("step_pct =")]


def test_step_is_the_capacitor_ratio(tmp_path):
    status, figures, log = run_bench(tmp_path, "kickback", MAIN)
    assert status == 0, log[-2000:]
    measured = steps(log)
    assert len(measured) == 16
    assert measured == pytest.approx([100 * CELL / TOTAL] * 16, rel=2e-3)


def test_row_without_its_capacitor_shows_in_its_slot(tmp_path):
    # row 5 switches in the eleventh slot: rows alternate from the lower and upper half
    status, figures, log = run_bench(tmp_path, "kickback", MAIN, column={"ccell5": "1e-18"})
    assert status == 0, log[-2000:]
    measured = steps(log)
    assert measured[10] < 0.01
    others = measured[:10] + measured[11:]
    assert others == pytest.approx([100 * CELL / (TOTAL - CELL)] * 15, rel=2e-3)


@pytest.mark.parametrize("up, down", [(20e-6, 10e-6), (10e-6, 20e-6)])
def test_kickback_is_the_larger_charge_over_the_column(tmp_path, up, down):
    status, figures, log = run_bench(tmp_path, "kickback", MAIN, kick_up=up, kick_down=down)
    assert status == 0, log[-2000:]
    expected_mv = 1e3 * max(up, down) * CLK_HIGH / TOTAL
    assert figures["kickback_mV"] == pytest.approx(expected_mv, rel=0.02)


def test_no_kick_leaves_the_column_still(tmp_path):
    status, figures, log = run_bench(tmp_path, "kickback", MAIN)
    assert status == 0, log[-2000:]
    assert figures["kickback_mV"] < 0.05


def test_wrong_decisions_are_an_error(tmp_path):
    status, figures, log = run_bench(tmp_path, "kickback", MAIN, invert=1)
    assert status != 0
    assert "did not decide its sign" in log


def test_missing_column_netlist_fails(tmp_path):
    status, figures, log = run_bench(tmp_path, "kickback", MAIN)
    assert status == 0
    (tmp_path / "fake_column.spice").unlink()
    result = subprocess.run(["ngspice", "-b", "kickback.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0 or "kickback_mV =" not in result.stdout
