import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from lapse import benches
from lapse.benches import BENCHES, render_bench, render_benches, spice_time
from lapse.topologies import nand2_comparator as NAND2

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZING = ROOT / "designs/nand2_comparator/sizing.json"
CLOCK = json.loads(SIZING.read_text())["clock"]
# the hand sizing's split, 500, 50, 450 and 1000 ps, for the cases that change it
HAND_CLOCK = json.loads((ROOT / "tests/cases/sizing_hand.json").read_text())["clock"]
MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
NETLIST = "../../designs/nand2_comparator/nand2_comparator.spice"


def changed_lines(before, after):
    before, after = before.splitlines(), after.splitlines()
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


# committed decks

def test_committed_sizing_renders_the_committed_decks(tmp_path):
    assert benches.main([str(SIZING), "--out", str(tmp_path)]) == 0
    for name in BENCHES:
        assert (tmp_path / f"{name}.spice").read_bytes() == \
            (ROOT / f"benches/nand2_comparator/{name}.spice").read_bytes(), name


def test_title_stays_first_and_banner_names_its_template(tmp_path):
    paths = render_benches(CLOCK, tmp_path, "generated from {template}; do not edit", topology=NAND2)
    assert [path.name for path in paths] == [f"{name}.spice" for name in BENCHES]
    for name, path in zip(BENCHES, paths):
        title, banner = path.read_text().splitlines()[:2]
        assert title.startswith(f"nand2_comparator {name}")
        assert banner == f"* generated from templates/benches/{name}.spice.j2; do not edit"


# phase split

def test_changed_split_moves_only_its_own_parameters():
    clock = dict(HAND_CLOCK, evaluate_ns=0.6, hold_ns=0.35)
    for name in BENCHES:
        assert changed_lines(render_bench(name, HAND_CLOCK, topology=NAND2), render_bench(name, clock, topology=NAND2)) == [
            (".param teval=0.5n", ".param teval=0.6n"),
            (".param thold=0.45n", ".param thold=0.35n"),
        ]


@pytest.mark.parametrize("picoseconds, text", [
    (20, "20p"), (50, "50p"), (99, "99p"), (100, "0.1n"), (450, "0.45n"), (500, "0.5n"),
    (1000, "1n"), (1005, "1.005n"), (12500, "12.5n"),
])
def test_phase_values_in_spice_units(picoseconds, text):
    assert spice_time(picoseconds) == text


def test_float_noise_stays_on_the_grid():
    clock = dict(HAND_CLOCK, evaluate_ns=0.1 + 0.2, hold_ns=0.65)
    assert ".param teval=0.3n\n" in render_bench("held", clock, topology=NAND2)


@pytest.mark.parametrize("key, value, message", [
    ("hold_ns", 0.4505, "clock.hold_ns = 0.4505 ns is off the 1 ps grid"),
    ("edge_ps", 20.5, "clock.edge_ps = 20.5 ps is off the 1 ps grid"),
    ("overlap_ns", -0.05, "clock.overlap_ns must be positive"),
    ("reset_ns", "1n", "clock.reset_ns must be a number in ns"),
    ("evaluate_ns", None, "clock.evaluate_ns is missing"),
])
def test_bad_clock_value_names_its_key(key, value, message):
    clock = dict(CLOCK)
    if value is None:
        del clock[key]
    else:
        clock[key] = value
    with pytest.raises(ValueError, match=message):
        render_bench("transient", clock, topology=NAND2)


def test_period_that_is_not_the_sum_of_the_phases_is_an_error():
    with pytest.raises(ValueError, match="clock.period_ns"):
        render_bench("transient", dict(CLOCK, period_ns=2.1), topology=NAND2)


def test_edge_as_wide_as_a_clock_pulse_is_an_error():
    # CLK is high for evaluate plus overlap, CLKN for overlap plus hold
    pulse_ps = math.ceil(CLOCK["overlap_ns"] * 1000 + min(CLOCK["evaluate_ns"], CLOCK["hold_ns"]) * 1000)
    with pytest.raises(ValueError, match="clock.edge_ps"):
        render_bench("transient", dict(CLOCK, edge_ps=pulse_ps), topology=NAND2)


# settings of a run

def test_settings_land_in_their_sections():
    slow = MODELS.replace(" tt", " ss")
    deck = render_bench("offset", CLOCK, topology=NAND2, models=slow + "\n", netlist="cell.spice", vdd=1.62,
                        temp=-40, options=[".option seed=7"])
    expected = render_bench("offset", CLOCK, topology=NAND2)
    for old, new in ((MODELS, slow),
                     (f".include {NETLIST}\n", ".include cell.spice\n.temp -40\n"),
                     (".option method=gear klu\n", ".option method=gear klu\n.option seed=7\n"),
                     (".param vdd=1.8\n", ".param vdd=1.62\n")):
        assert expected.count(old) == 1
        expected = expected.replace(old, new)
    assert deck == expected


def test_models_may_run_over_several_lines():
    models = ".include mismatch_tt.spice\n.option seed=2"
    deck = render_bench("offset", CLOCK, topology=NAND2, models=models)
    assert f"\n* include\n{models}\n.include {NETLIST}\n" in deck
    assert ".lib " not in deck


def test_bad_settings_are_errors():
    with pytest.raises(ValueError, match="vdd"):
        render_bench("held", CLOCK, topology=NAND2, vdd=0)
    with pytest.raises(ValueError, match="temp"):
        render_bench("held", CLOCK, topology=NAND2, temp="hot")
    with pytest.raises(ValueError, match="banner"):
        render_bench("held", CLOCK, topology=NAND2, banner="first\nsecond")
    with pytest.raises(ValueError, match="slope"):
        render_bench("slope", CLOCK, topology=NAND2)


# command

def test_truncated_sizing_exits_1_with_one_line(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "lapse.benches", str(CASES / "sizing_truncated.json"),
         "--out", str(tmp_path / "benches")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert "sizing_truncated.json" in result.stderr
    assert not (tmp_path / "benches").exists()
