"""Sizing on the equation model: variables, grid, phase split and the bounds it holds."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lapse import sizing as sizer
from lapse.design import check_sizing
from lapse.spec import load_spec
from lapse.topologies.nand2_comparator import VARIABLES

CASES = Path(__file__).resolve().parent / "cases"
HAND = json.loads((CASES / "sizing_hand.json").read_text())


@pytest.fixture(scope="module")
def spec():
    return load_spec(CASES / "spec_refine.yaml")


def values(**changes):
    found = sizer.values_of(HAND)
    found.update(changes)
    return found


def test_hand_sizing_comes_back_from_its_variables(spec):
    rebuilt = sizer.build_sizing(values(), spec)
    for gate in ("I2", "I3", "I4", "I5", "I6", "I7"):
        assert rebuilt["gates"][gate] == HAND["gates"][gate]
    for key in ("nmos_in", "pmos_clk"):
        assert rebuilt["gates"]["I0"][key] == HAND["gates"]["I0"][key]
    assert rebuilt["clock"] == HAND["clock"]


def test_clock_and_input_devices_come_from_their_own_variables(spec):
    sizing = sizer.build_sizing(values(clock_w=1.0, clock_pmos_w=0.8, input_pmos_w=0.42,
                                       input_pmos_l=2.0), spec)
    check_sizing(sizing, spec.kit)
    first = sizing["gates"]["I0"]
    assert first["nmos_clk"] == {"w": 1.0, "l": 0.15, "nf": 1}
    assert first["nmos_in"] == HAND["gates"]["I0"]["nmos_in"]
    assert first["pmos_clk"] == {"w": 0.8, "l": 0.15, "nf": 1}
    assert first["pmos_in"] == {"w": 0.42, "l": 2.0, "nf": 1}
    assert sizing["gates"]["I1"] == first
    assert sizer.build_sizing(sizer.values_of(sizing), spec) == sizing


def test_hand_clock_device_is_held_to_the_range_end(spec):
    # the hand sizing's 8 um clock nMOS lies past the 4 um end of its range
    assert sizer.build_sizing(values(), spec)["gates"]["I0"]["nmos_clk"]["w"] == 8.0
    clamped = sizer._from_unit(sizer._to_unit(values(), VARIABLES), VARIABLES)
    assert clamped["clock_w"] == pytest.approx(4.0)


def test_sizing_is_on_the_grid_with_pairs_equal(spec):
    sizing = sizer.build_sizing(values(input_w=5.6837, input_l=0.4512, i2_pmos_w=3.3333), spec)
    check_sizing(sizing, spec.kit)
    assert sizing["gates"]["I0"]["nmos_in"] == {"w": 5.685, "l": 0.45, "nf": 3}
    assert sizing["gates"]["I2"]["pmos"] == {"w": 3.33, "l": 0.15, "nf": 2}


def test_width_under_the_minimum_is_raised_to_it(spec):
    sizing = sizer.build_sizing(values(i4_w=0.3), spec)
    assert sizing["gates"]["I4"]["nmos"]["w"] == sizing["gates"]["I5"]["pmos"]["w"] == 0.42


def test_reset_takes_the_rest_of_the_period(spec):
    clock = sizer.build_sizing(values(evaluate=0.6123, hold=0.3456), spec)["clock"]
    assert (clock["evaluate_ns"], clock["hold_ns"]) == (0.612, 0.346)
    assert clock["reset_ns"] == pytest.approx(2.0 - 0.612 - 0.05 - 0.346)
    assert clock["evaluate_ns"] + clock["overlap_ns"] + clock["hold_ns"] + clock["reset_ns"] == pytest.approx(2.0)


def test_loose_sizing_has_smooth_fingers(spec):
    loose = sizer.build_sizing(values(input_w=5.0), spec, snap=False)
    assert loose["gates"]["I0"]["nmos_in"]["nf"] == pytest.approx(2.5)


def test_unit_variables_round_trip():
    start = values(input_w=4.2, hold=0.5, clock_w=1.5)
    back = sizer._from_unit(sizer._to_unit(start, VARIABLES), VARIABLES)
    assert all(back[name] == pytest.approx(value) for name, value in start.items())


def test_margin_bounds_a_row_without_samples(spec):
    assert sizer.limit(spec, "delay") == pytest.approx(540.0)


def test_sampled_rows_keep_the_confidence_of_40_samples(spec):
    # 1 + 1.645 / sqrt(78) = 1.1863, more than the 10% margin
    assert sizer.sigma_confidence(40) == pytest.approx(1.1863, abs=1e-4)
    assert sizer.limit(spec, "offset_sigma") == pytest.approx(6 / 1.1863, rel=1e-4)
    assert sizer.limit(spec, "offset_3sigma") == pytest.approx(18 / 1.1863, rel=1e-4)


def test_hot_mismatch_corners_take_the_samples_of_signoff():
    from lapse.spec import load_spec

    spec = load_spec(Path(__file__).resolve().parent.parent / "specs/nand2_comparator.yaml")
    # 200 samples: 1 + 1.645 / sqrt(398) = 1.0825, inside the 10% margin, so 5.4 mV
    assert sizer.limit(spec, "offset_sigma", "ff_125_1v62") == pytest.approx(5.4)
    assert sizer.limit(spec, "offset_sigma", "tt_125_1v62") == pytest.approx(5.4)
    assert sizer.limit(spec, "offset_sigma", "tt_27_1v80") == pytest.approx(6 / 1.1863, rel=1e-4)
    assert sizer.limit(spec, "offset_3sigma", "ff_125_1v62") == pytest.approx(16.2)


def test_many_samples_fall_back_to_the_margin():
    assert 1 + 1.645 / math.sqrt(2 * 999) < 1 / 0.9
    assert sizer.sigma_confidence(1000) < 1 / (1 - 0.1)


def held_at(spec, rows, figures, monkeypatch, corrections=None):
    monkeypatch.setattr(sizer, "predict", lambda spec, sizing, corner, residual_v, names: figures)
    problem = sizer.Problem(spec, 0.0, {"ss_m40_1v62": rows}, "ff_125_1v98", corrections or {})
    names, slack = sizer.slacks(problem, HAND)
    return dict(zip(names, slack))


@pytest.mark.parametrize("delay, met", [(539.0, True), (541.0, False)])
def test_delay_just_inside_and_just_past_its_bound(spec, monkeypatch, delay, met):
    slack = held_at(spec, ["delay"], {"delay": delay}, monkeypatch)["delay@ss_m40_1v62"]
    assert (slack >= 0) == met


def test_correction_scales_the_figure_before_it_is_held(spec, monkeypatch):
    slack = held_at(spec, ["delay"], {"delay": 500.0}, monkeypatch, {"delay": 1.1})["delay@ss_m40_1v62"]
    assert slack == pytest.approx((540.0 - 550.0) / 540.0)


@pytest.mark.parametrize("evaluate_ps, met", [(449.0, True), (451.0, False)])
def test_race_must_end_inside_the_evaluate_phase_with_margin(spec, monkeypatch, evaluate_ps, met):
    # the hand sizing's 500 ps phase less the 10% margin
    slack = held_at(spec, ["evaluate"], {"evaluate": evaluate_ps, "decision": 300.0}, monkeypatch)
    assert (slack["evaluate@ss_m40_1v62"] >= 0) == met


@pytest.mark.parametrize("reset_ps, met", [(899.0, True), (901.0, False)])
def test_reset_must_end_inside_the_reset_phase_with_margin(spec, monkeypatch, reset_ps, met):
    slack = held_at(spec, ["reset"], {"reset": reset_ps}, monkeypatch)
    assert (slack["reset@ss_m40_1v62"] >= 0) == met


def test_a_race_that_never_ends_counts_as_far_over(spec, monkeypatch):
    slack = held_at(spec, ["delay"], {"delay": math.inf}, monkeypatch)
    assert slack["delay@ss_m40_1v62"] == -10.0


def test_reach_keeps_each_variable_within_its_factor():
    start = sizer._to_unit(values(), VARIABLES)
    bounds = sizer.reach_bounds(start, 1.5, VARIABLES)
    low = sizer._from_unit(np.array([pair[0] for pair in bounds]), VARIABLES)
    high = sizer._from_unit(np.array([pair[1] for pair in bounds]), VARIABLES)
    # the hand's 0.5 um input length may go from 0.333 to 0.6 um, the top of its range
    assert low["input_l"] == pytest.approx(0.5 / 1.5)
    assert high["input_l"] == pytest.approx(0.6)
    assert low["i6_nmos_w"] == pytest.approx(2.0 / 1.5) and high["i6_nmos_w"] == pytest.approx(3.0)
    assert sizer.reach_bounds(start, None, VARIABLES) == [(0.0, 1.0)] * len(VARIABLES)


# Stretch rows in the cost

def stretch_problem(spec, stretch=None):
    return sizer.Problem(spec, 0.0, {}, "ff_125_1v98", stretch=stretch or {})


def test_stretch_plan_weighs_the_kickback_at_its_worst_corner(spec):
    plan = sizer.stretch_plan(spec, {"kickback": ["ss_m40_1v62", "tt_27_1v80"]})
    assert plan == {"ss_m40_1v62": ["kickback"]}


@pytest.mark.parametrize("energy, missed", [(269.9, 0.0), (270.27, 0.001)])
def test_energy_shortfall_starts_at_its_bound_less_the_margin(spec, energy, missed):
    found = sizer.shortfalls(stretch_problem(spec), HAND, {"energy": energy}, {})
    assert found == {"energy@ff_125_1v98": pytest.approx(missed, abs=1e-9)}


@pytest.mark.parametrize("kickback, missed", [(8.99, 0.0), (9.09, 0.01)])
def test_kickback_shortfall_starts_at_its_bound_less_the_margin(spec, kickback, missed):
    found = sizer.shortfalls(stretch_problem(spec), HAND, {"energy": 100.0},
                             {"tt_27_1v80": {"kickback": kickback}})
    assert found["kickback@tt_27_1v80"] == pytest.approx(missed, abs=1e-9)


def test_unreached_figure_is_capped(spec):
    found = sizer.shortfalls(stretch_problem(spec), HAND, {"energy": 1e6}, {})
    assert found["energy@ff_125_1v98"] == sizer.UNREACHED


def test_cost_adds_the_weighted_shortfalls(spec):
    problem = stretch_problem(spec, {"tt_27_1v80": ["kickback"]})
    figures = {"energy": 150.0, "area": 150.0}
    met = sizer.objective(problem, HAND, figures, {"tt_27_1v80": {"kickback": 5.0}})
    missed = sizer.objective(problem, HAND, figures, {"tt_27_1v80": {"kickback": 9.9}})
    assert met == pytest.approx(1.0)
    assert missed == pytest.approx(1.0 + sizer.STRETCH_WEIGHT * 0.1)


@pytest.mark.parametrize("reset_ps, met", [(1099.0, False), (1101.0, True)])
def test_reset_phase_keeps_its_floor(spec, reset_ps, met):
    sizing = json.loads(json.dumps(HAND))
    sizing["clock"]["reset_ns"] = reset_ps / 1000
    names, slack = sizer.slacks(sizer.Problem(spec, 0.0, {}, "ff_125_1v98"), sizing)
    assert names == ["reset_phase", "input_gate"]
    assert (slack[0] >= 0) == met


# 5.18 x 0.43 = 2.2274 um2
@pytest.mark.parametrize("width, length, met", [(3.24, 0.595, True), (3.245, 0.595, False), (3.3, 0.59, False),
                                               (3.265, 0.59, True)])
def test_input_gate_keeps_to_its_area(spec, width, length, met):
    sizing = json.loads(json.dumps(HAND))
    for gate in ("I0", "I1"):
        sizing["gates"][gate]["nmos_in"].update(w=width, l=length)
    names, slack = sizer.slacks(sizer.Problem(spec, 0.0, {}, "ff_125_1v98"), sizing)
    assert (slack[names.index("input_gate")] >= -1e-12) == met
