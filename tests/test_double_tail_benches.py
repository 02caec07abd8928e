"""The double-tail's benches measure a behavioural stand-in whose outputs reset low.

Each case runs a bench of benches/double_tail on tests/cases/fake_double_tail.spice,
whose offset, output RC, memory and faults are set per case, and compares the printed
figures with values in closed form from the stand-in's RC. No kit models are loaded.
"""
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import test_bench_measurements as measurements
from test_bench_measurements import crossing_ps

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches/double_tail"
CASES = Path(__file__).resolve().parent / "cases"
CLOCK = json.loads((ROOT / "designs/double_tail/sizing.json").read_text())["clock"]
PERIOD_PS = 2000.0
MAIN = {"vcm": 0.9}
LN2 = math.log(2)
VDD = 1.8
CELL = 12.5e-15
COLUMN = 16 * CELL + 40e-15


def run_bench(tmp_path, bench, deck_params=None, **params):
    """Run one bench of the double-tail on its stand-in; returns (exit status, figures, log)."""
    status, figures, log = measurements.run_bench(tmp_path, bench, deck_params, benches=BENCHES,
                                                  fake=CASES / "fake_double_tail.spice",
                                                  cell="double_tail", **params)
    return status, {name.lower(): value for name, value in figures.items()}, log


# transient bench

@pytest.mark.parametrize("rc_plus, rc_minus", [("288.5p", "144.25p"), ("144.25p", "288.5p")],
                         ids=["plus_slower", "minus_slower"])
def test_delay_is_the_slower_rise_in_both_orders(tmp_path, rc_plus, rc_minus):
    status, figures, log = run_bench(tmp_path, "transient", rc=rc_plus, rc_minus=rc_minus)
    assert status == 0, log
    assert figures["delay_ps"] == pytest.approx(288.5 * LN2, abs=3.0)


def test_outputs_that_never_rise_are_no_decision(tmp_path):
    status, figures, log = run_bench(tmp_path, "transient", never=1)
    assert status == 0, log
    assert figures["delay_ps"] == 1e6


def test_wrong_decisions_are_no_decision(tmp_path):
    status, figures, log = run_bench(tmp_path, "transient", invert=1)
    assert status == 0, log
    assert figures["delay_ps"] == 1e6


# decision bench

def test_decision_time_is_the_rc_crossing(tmp_path):
    status, figures, log = run_bench(tmp_path / "main", "decision", MAIN)
    assert status == 0, log
    assert figures["resolve_ps"] == pytest.approx(288.5 * LN2, abs=1.0)
    status, figures, log = run_bench(tmp_path / "range", "decision")
    assert status == 0, log
    assert figures["resolve_vcm_ps"] == pytest.approx(288.5 * LN2, abs=1.0)


def test_other_output_that_rises_counts_until_it_is_back_down(tmp_path):
    # the other output heads for 0.9 VDD until the pulse ends 301.5 ps after CLK rises
    rc, turn = 288.5, 301.5
    at_turn = 0.9 * VDD * (1 - math.exp(-turn / rc))
    back = turn + crossing_ps(rc, at_turn, 0.0, VDD / 2)
    status, figures, log = run_bench(tmp_path, "decision", MAIN, dip=0.9, tdip="300p")
    assert status == 0, log
    assert figures["resolve_ps"] == pytest.approx(back, abs=1.0)


def test_output_just_above_half_is_correct(tmp_path):
    expected = crossing_ps(50.0, 0.0, 0.51 * VDD, VDD / 2)
    status, figures, log = run_bench(tmp_path, "decision", MAIN, settle=0.49, rc="50p", rc_minus="50p")
    assert status == 0, log
    assert figures["resolve_ps"] == pytest.approx(expected, abs=1.0)


def test_output_just_below_half_scores_the_period(tmp_path):
    status, figures, log = run_bench(tmp_path, "decision", MAIN, settle=0.51, rc="50p", rc_minus="50p")
    assert status == 0, log
    assert figures["resolve_ps"] == PERIOD_PS


@pytest.mark.parametrize("fault", [{"never": 1}, {"stuck": 1}, {"hyst": "5m"}],
                         ids=["never_rises", "not_reset", "pulled_by_the_last"])
def test_faulty_stand_in_scores_the_period(tmp_path, fault):
    status, figures, log = run_bench(tmp_path, "decision", MAIN, **fault)
    assert status == 0, log
    assert figures["resolve_ps"] == PERIOD_PS


@pytest.mark.parametrize("scale, inside", [(0.95, True), (1.05, False)],
                         ids=["just_inside_1_pct", "just_past_1_pct"])
def test_reset_level_of_a_slow_reset(tmp_path, scale, inside):
    # The reset runs from the window's close, 10.4 ps after CLK falls (15 ps RC), to the
    # foot of the next CLK edge, from VDD toward ground. An RC 5% either side of the one
    # that reaches 1% of VDD in that time lands just either side of the reset row.
    reset_ps = CLOCK["reset_ns"] * 1000 - 10.4 - 10.0
    rc = round(scale * reset_ps / math.log(100), 2)
    expected = 100 * math.exp(-reset_ps / rc)
    assert (expected <= 1) == inside
    status, figures, log = run_bench(tmp_path, "decision", MAIN, reset_rc=f"{rc:g}p")
    assert status == 0, log
    assert figures["reset_level_pct"] == pytest.approx(expected, abs=0.05)


def test_complete_reset_leaves_the_outputs_at_ground(tmp_path):
    status, figures, log = run_bench(tmp_path, "decision", MAIN)
    assert status == 0, log
    assert figures["reset_level_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("offset_mv", [0.6, -0.6])
def test_nominal_offset_is_found_with_its_sign(tmp_path, offset_mv):
    status, figures, log = run_bench(tmp_path, "decision", voff=f"{offset_mv}m")
    assert status == 0, log
    assert figures["offset_nominal_mv"] == pytest.approx(offset_mv, abs=0.05)


# offset bench

@pytest.mark.parametrize("offset_mv", [12.34, -12.34, 399.0, -399.0])
def test_offset_is_found_with_its_sign(tmp_path, offset_mv):
    status, figures, log = run_bench(tmp_path, "offset", MAIN, voff=f"{offset_mv}m")
    assert status == 0, log
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.1)


@pytest.mark.parametrize("fault", [{"voff": "401m"}, {"voff": "-401m"}, {"never": 1}],
                         ids=["past_the_top", "past_the_bottom", "never_rises"])
def test_offset_that_cannot_be_found_is_an_error(tmp_path, fault):
    status, figures, log = run_bench(tmp_path, "offset", MAIN, **fault)
    assert status != 0
    assert "offset_mv" not in figures


# memory bench

@pytest.mark.parametrize("hyst_mv", [0.15, 0.05])
def test_memory_is_twice_the_pull_of_the_last_decision(tmp_path, hyst_mv):
    status, figures, log = run_bench(tmp_path, "memory", MAIN, hyst=f"{hyst_mv}m")
    assert status == 0, log
    assert figures["memory_mv"] == pytest.approx(2 * hyst_mv, abs=0.02)


def test_memory_with_wrong_first_decisions_is_an_error(tmp_path):
    status, figures, log = run_bench(tmp_path, "memory", MAIN, invert=1)
    assert status != 0
    assert "memory_mv" not in figures


# kickback bench

@pytest.mark.parametrize("up, down", [(20e-6, 10e-6), (10e-6, 20e-6)])
def test_kickback_is_the_larger_charge_over_the_column(tmp_path, up, down):
    status, figures, log = run_bench(tmp_path, "kickback", MAIN, kick_up=up, kick_down=down)
    assert status == 0, log[-2000:]
    high_s = CLOCK["evaluate_ns"] * 1e-9
    assert figures["kickback_mv"] == pytest.approx(1e3 * max(up, down) * high_s / COLUMN, rel=0.02)


def test_kickback_with_wrong_decisions_is_an_error(tmp_path):
    status, figures, log = run_bench(tmp_path, "kickback", MAIN, invert=1)
    assert status != 0
    assert "did not decide its sign" in log



def test_output_that_reaches_half_in_the_last_step_is_scored_not_voided():
    # At sf, -40 C, 1.62 V and Vcm 1.1 V, LAPSE's sizing leaves the output of each decision
    # at 0.811 V when CLK falls, past VDD/2 only after the last time step of the window,
    # where the crossing measure finds nothing and once voided the run (sign-off run of
    # 2026-12-26). Such a cycle has not decided and scores the full period.
    for path in (ROOT / "build/layout/cim_column.gds", ROOT / "build/netlist/double_tail.spice"):
        assert path.is_file(), f"{path} is missing; run make all first"
    result = subprocess.run(["signoff", "sim", "signoff/double_tail.toml", "decision", "--corner",
                             "sf_m40_1v62", "--schematic"], cwd=ROOT, capture_output=True, text=True,
                            timeout=1800)
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    log = (ROOT / "build/signoff/double_tail.sim.decision/spec/decision/sf_m40_1v62_cload_10f/run.log").read_text()
    assert "out of interval" not in log
    found = re.findall(r"^resolve_vcm_ps = (\S+)$", log, flags=re.M)
    assert len(found) == 1 and float(found[0]) == PERIOD_PS
