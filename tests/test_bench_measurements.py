"""The decision, offset and memory benches measure a behavioural stand-in correctly.

Each case runs a bench on tests/cases/fake_comparator.spice, whose offset, output RC,
memory and faults are set per case, and compares the printed figures with values
computed in closed form from the stand-in's RC. No kit models are loaded.
"""
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches/nand2_comparator"
FAKE = Path(__file__).resolve().parent / "cases/fake_comparator.spice"
FAKE_COLUMN = Path(__file__).resolve().parent / "cases/fake_column.spice"
CLOCK = json.loads((ROOT / "designs/nand2_comparator/sizing.json").read_text())["clock"]
PERIOD_PS = 2000.0
# The decision bench measures resolve_ps at a common mode it is given. Given none, it
# bisects the offset at 0.9, 0.7 and 1.1 V and measures resolve_vcm_ps at 0.7 and 1.1 V.
MAIN = {"vcm": 0.9}
LN2 = math.log(2)


def _set(text, params, where):
    for name, value in params.items():
        text, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, count=1)
        assert count == 1, f"{where} has no parameter {name}"
    return text


def run_bench(tmp_path, bench, deck_params=None, column=None, benches=BENCHES, fake=FAKE,
              cell="nand2_comparator", **params):
    """Run one bench on the stand-ins; returns (exit status, figures, log).

    deck_params sets .param values of the bench, column those of the column's
    stand-in, and params those of the comparator's, fake for the cell of that name.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = (benches / f"{bench}.spice").read_text()
    # the stand-in's dip starts when the deck's first CLK edge comes
    lead = re.search(r"^\.param tlead=(\S+)$", deck, flags=re.M)
    params = {"tlead": lead.group(1), **params} if lead else params
    (tmp_path / fake.name).write_text(_set(fake.read_text(), params, "the stand-in"))
    (tmp_path / "fake_column.spice").write_text(
        _set(FAKE_COLUMN.read_text(), column or {}, "the column's stand-in"))

    deck, libs = re.subn(r"^\.lib .*\n", "", deck, flags=re.M)
    deck, includes = re.subn(rf"^\.include .*/{cell}\.spice$",
                             f".include {fake.name}", deck, flags=re.M)
    deck, columns = re.subn(r"^\.include .*/cim_column\.spice$", ".include fake_column.spice",
                            deck, flags=re.M)
    assert (libs, includes) == (1, 1), "the bench's .lib and .include lines changed"
    assert columns == (1 if "cim_column\n" in deck else 0), "the column's .include line changed"
    for name, value in (deck_params or {}).items():
        deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", deck, flags=re.M)
        assert count == 1, f"the bench has no parameter {name}"
    (tmp_path / f"{bench}.spice").write_text(deck)

    result = subprocess.run(["ngspice", "-b", f"{bench}.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    # echo lines print "name = value", and .meas lines pad the name with spaces
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*(\S+)$", log, flags=re.M)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    return result.returncode, figures, log


def crossing_ps(rc_ps, start, target, level):
    """Time for an RC step from start toward target to reach level."""
    return rc_ps * math.log((target - start) / (target - level))


# decision bench

def test_decision_time_is_the_rc_crossing(tmp_path):
    status, figures, log = run_bench(tmp_path / "main", "decision", MAIN)
    assert status == 0, log
    assert figures["resolve_ps"] == pytest.approx(288.5 * LN2, abs=1.0)
    assert "resolve_vcm_ps" not in figures
    status, figures, log = run_bench(tmp_path / "range", "decision")
    assert status == 0, log
    assert figures["resolve_vcm_ps"] == pytest.approx(288.5 * LN2, abs=1.0)
    assert "resolve_ps" not in figures


def test_losing_output_that_dips_counts_until_it_recovers(tmp_path):
    # The loser heads for 0.1 VDD until the dip's pulse falls, 301.5 ps after CLK rises
    # (1 ps edges), then back to VDD.
    vdd, rc, turn = 1.8, 288.5, 301.5
    at_turn = 0.1 * vdd + 0.9 * vdd * math.exp(-turn / rc)
    back = turn + crossing_ps(rc, at_turn, vdd, vdd / 2)
    status, figures, log = run_bench(tmp_path, "decision", MAIN, dip=0.9, tdip="300p")
    assert status == 0, log
    assert figures["resolve_ps"] == pytest.approx(back, abs=1.0)


def test_winner_just_below_half_is_correct(tmp_path):
    vdd, rc = 1.8, 50.0
    expected = crossing_ps(rc, vdd, 0.49 * vdd, vdd / 2)
    status, figures, log = run_bench(tmp_path, "decision", MAIN, settle=0.49, rc="50p", rc_minus="50p")
    assert status == 0, log
    assert figures["resolve_ps"] == pytest.approx(expected, abs=1.0)


def test_winner_just_above_half_scores_the_period(tmp_path):
    status, figures, log = run_bench(tmp_path, "decision", MAIN, settle=0.51, rc="50p", rc_minus="50p")
    assert status == 0, log
    assert figures["resolve_ps"] == PERIOD_PS


def test_decision_pulled_by_the_last_one_scores_the_period(tmp_path):
    # 5 mV toward the last decision turns every 1 mV step after a change of sign wrong.
    status, figures, log = run_bench(tmp_path, "decision", MAIN, hyst="5m")
    assert status == 0, log
    assert figures["resolve_ps"] == PERIOD_PS


def test_output_not_reset_scores_the_period(tmp_path):
    status, figures, log = run_bench(tmp_path / "main", "decision", MAIN, stuck=1)
    assert status == 0, log
    assert figures["resolve_ps"] == PERIOD_PS
    status, figures, log = run_bench(tmp_path / "range", "decision", stuck=1)
    assert status == 0, log
    assert figures["resolve_vcm_ps"] == PERIOD_PS


@pytest.mark.parametrize("rc_plus, rc_minus", [("288.5p", "144.25p"), ("144.25p", "288.5p")],
                         ids=["plus_slower", "minus_slower"])
def test_worst_cycle_is_taken_in_both_orders(tmp_path, rc_plus, rc_minus):
    status, figures, log = run_bench(tmp_path, "decision", MAIN, rc=rc_plus, rc_minus=rc_minus)
    assert status == 0, log
    assert figures["resolve_ps"] == pytest.approx(288.5 * LN2, abs=1.0)


@pytest.mark.parametrize("slope", ["500p", "-500p"], ids=["high_vcm_slower", "low_vcm_slower"])
def test_worse_common_mode_is_taken_in_both_orders(tmp_path, slope):
    # 0.2 V from 0.9 V adds 100 ps to the RC at 1.1 V or at 0.7 V.
    status, figures, log = run_bench(tmp_path, "decision", vcm_rc=slope)
    assert status == 0, log
    assert figures["resolve_vcm_ps"] == pytest.approx(388.5 * LN2, abs=1.0)


def test_common_mode_that_never_decides_skips_the_next_pattern(tmp_path):
    # 2 ns more RC at 0.7 V decides nothing in the window. At 1.1 V the RC is negative
    # (-1.7 ns) and drives the winning output up past VDD, so the bisection there finds no
    # decision at -400 mV either and prints no offset. Only 0.9 V gives one.
    status, figures, log = run_bench(tmp_path, "decision", vcm_rc="-10n")
    assert status == 0, log
    assert figures["resolve_vcm_ps"] == pytest.approx(PERIOD_PS)
    assert figures["offset_nominal_mV"] == pytest.approx(0.0, abs=0.05)
    assert "offset_0v7_mV" not in figures
    assert "offset_1v1_mV" not in figures
    assert "vcm 0.7: no decision or the wrong one at vdiff -0.4" in log
    assert "vcm 1.1: no decision or the wrong one at vdiff -0.4" in log
    assert ("vcm 1.1: the pattern is not run as an earlier common mode scored the full period"
            in log)
    assert "vcm 1.1 cycle" not in log


@pytest.mark.parametrize("offset_mv", [0.6, -0.6])
def test_nominal_offset_is_found_with_its_sign(tmp_path, offset_mv):
    status, figures, log = run_bench(tmp_path, "decision", voff=f"{offset_mv}m")
    assert status == 0, log
    assert figures["offset_nominal_mV"] == pytest.approx(offset_mv, abs=0.05)


@pytest.mark.parametrize("slope_mv", [25.0, -25.0], ids=["rising", "falling"])
def test_each_offset_is_bisected_at_its_own_common_mode(tmp_path, slope_mv):
    # 2 mV at 0.9 V, and 5 mV more or less at either end of the range
    status, figures, log = run_bench(tmp_path, "decision", voff="2m", voff_vcm=f"{slope_mv}m")
    assert status == 0, log
    offset_mv = {vcm: 2.0 + slope_mv * (vcm - 0.9) for vcm in (0.7, 0.9, 1.1)}
    assert figures["offset_0v7_mV"] == pytest.approx(offset_mv[0.7], abs=0.05)
    assert figures["offset_nominal_mV"] == pytest.approx(offset_mv[0.9], abs=0.05)
    assert figures["offset_1v1_mV"] == pytest.approx(offset_mv[1.1], abs=0.05)
    # each pattern runs 1 mV beyond its own common mode's offset
    assert figures["resolve_vcm_ps"] == pytest.approx(288.5 * LN2, abs=1.0)


def test_comparator_that_never_decides_prints_no_offset(tmp_path):
    # 100 ns of RC leaves both outputs near VDD when each window closes, so no end of
    # the range ever decides (invert=1 would decide, only with the wrong sign).
    status, figures, log = run_bench(tmp_path, "decision", rc="100n", rc_minus="100n")
    assert status == 0, log
    assert "offset_nominal_mV" not in figures
    assert "offset_0v7_mV" not in figures
    assert "offset_1v1_mV" not in figures
    for vcm in ("0.9", "0.7", "1.1"):
        assert f"vcm {vcm}: no decision or the wrong one at vdiff -0.4" in log
    assert figures["resolve_vcm_ps"] == pytest.approx(PERIOD_PS)


def test_offset_at_1v1_is_printed_after_0v7_scores_the_period(tmp_path):
    # RC of 1488.5, 888.5 and 288.5 ps at 0.7, 0.9 and 1.1 V. At 0.7 V the winner crosses
    # VDD/2 only 1032 ps after CLK rises, when the window has closed.
    status, figures, log = run_bench(tmp_path, "decision", voff="3m", rc="888.5p",
                                     rc_minus="888.5p", vcm_rc="-3n")
    assert status == 0, log
    assert "vcm 0.7: no decision or the wrong one at vdiff -0.4" in log
    assert figures["resolve_vcm_ps"] == pytest.approx(PERIOD_PS)
    assert ("vcm 1.1: the pattern is not run as an earlier common mode scored the full period"
            in log)
    assert figures["offset_1v1_mV"] == pytest.approx(3.0, abs=0.05)
    assert figures["offset_nominal_mV"] == pytest.approx(3.0, abs=0.05)
    assert "offset_0v7_mV" not in figures


def test_complete_reset_leaves_the_outputs_at_vdd(tmp_path):
    status, figures, log = run_bench(tmp_path, "decision", MAIN)
    assert status == 0, log
    assert figures["reset_level_pct"] == pytest.approx(100.0, abs=0.05)


@pytest.mark.parametrize("scale, inside", [(0.95, True), (1.05, False)],
                         ids=["just_inside_99", "just_past_99"])
def test_reset_level_of_a_slow_reset(tmp_path, scale, inside):
    # The reset runs from the window's close, 10.4 ps after CLKN falls (15 ps RC), to CLK
    # rising, from 0 V toward VDD. An RC 5% either side of the one that reaches 99% in
    # that time lands just either side of the reset row.
    reset_ps = CLOCK["reset_ns"] * 1000 - 10.4
    rc = round(scale * reset_ps / math.log(100), 2)
    expected = 100 * (1 - math.exp(-reset_ps / rc))
    assert (expected >= 99) == inside
    status, figures, log = run_bench(tmp_path, "decision", MAIN, reset_rc=f"{rc:g}p")
    assert status == 0, log
    assert figures["reset_level_pct"] == pytest.approx(expected, abs=0.1)


# offset bench

@pytest.mark.parametrize("offset_mv", [12.34, -12.34, 399.0, -399.0])
def test_offset_is_found_with_its_sign(tmp_path, offset_mv):
    status, figures, log = run_bench(tmp_path, "offset", voff=f"{offset_mv}m")
    assert status == 0, log
    assert figures["offset_mV"] == pytest.approx(offset_mv, abs=0.05)


@pytest.mark.parametrize("offset_mv", [401.0, -401.0])
def test_offset_outside_the_range_is_an_error(tmp_path, offset_mv):
    status, figures, log = run_bench(tmp_path, "offset", voff=f"{offset_mv}m")
    assert status != 0
    assert "offset_mV" not in figures
    assert "end of the search range" in log


def test_offset_of_a_comparator_that_never_resets_is_an_error(tmp_path):
    status, figures, log = run_bench(tmp_path, "offset", stuck=1)
    assert status != 0
    assert "offset_mV" not in figures


def test_offset_with_a_missing_netlist_fails(tmp_path):
    deck = re.sub(r"^\.lib .*\n", "", (BENCHES / "offset.spice").read_text(), flags=re.M)
    deck = re.sub(r"^\.include .*$", ".include missing_comparator.spice", deck, flags=re.M)
    (tmp_path / "offset.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "offset.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0 or "offset_mV =" not in result.stdout


# memory bench

@pytest.mark.parametrize("hyst_mv", [0.15, 0.05])
def test_memory_is_twice_the_pull_of_the_last_decision(tmp_path, hyst_mv):
    status, figures, log = run_bench(tmp_path, "memory", hyst=f"{hyst_mv}m")
    assert status == 0, log
    # each offset is bisected to 6 uV
    assert figures["offset_after_high_mV"] == pytest.approx(hyst_mv, abs=0.007)
    assert figures["offset_after_low_mV"] == pytest.approx(-hyst_mv, abs=0.007)
    assert figures["memory_mV"] == pytest.approx(2 * hyst_mv, abs=0.013)


def test_memory_without_a_pull_is_at_the_resolution(tmp_path):
    status, figures, log = run_bench(tmp_path, "memory")
    assert status == 0, log
    assert figures["memory_mV"] < 0.013


def test_memory_with_wrong_first_decisions_is_an_error(tmp_path):
    status, figures, log = run_bench(tmp_path, "memory", invert=1)
    assert status != 0
    assert "memory_mV" not in figures
