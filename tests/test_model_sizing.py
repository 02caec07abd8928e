"""Sizing on the equation model: variables, grid, phase split and the bounds it holds."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lapse import sizing as sizer
from lapse.design import check_sizing
from lapse.spec import load_spec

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
    assert rebuilt["gates"] == HAND["gates"]
    assert rebuilt["clock"] == HAND["clock"]


def test_sizing_is_on_the_grid_with_pairs_equal(spec):
    sizing = sizer.build_sizing(values(input_w=5.6837, input_l=0.4512, i2_pmos_w=3.3333), spec)
    check_sizing(sizing, spec.kit)
    assert sizing["gates"]["I0"]["nmos"] == {"w": 5.685, "l": 0.45, "nf": 3}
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
    assert loose["gates"]["I0"]["nmos"]["nf"] == pytest.approx(2.5)


def test_unit_variables_round_trip():
    start = values(input_w=4.2, hold=0.5)
    back = sizer._from_unit(sizer._to_unit(start))
    assert all(back[name] == pytest.approx(value) for name, value in start.items())


def test_margin_bounds_a_row_without_samples(spec):
    assert sizer.limit(spec, "delay") == pytest.approx(540.0)


def test_sampled_rows_keep_the_confidence_of_40_samples(spec):
    # 1 + 1.645 / sqrt(78) = 1.1863, more than the 10% margin
    assert sizer.sigma_confidence(40) == pytest.approx(1.1863, abs=1e-4)
    assert sizer.limit(spec, "offset_sigma") == pytest.approx(6 / 1.1863, rel=1e-4)
    assert sizer.limit(spec, "offset_3sigma") == pytest.approx(18 / 1.1863, rel=1e-4)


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
    start = sizer._to_unit(values())
    bounds = sizer.reach_bounds(start, 1.5)
    low = sizer._from_unit(np.array([pair[0] for pair in bounds]))
    high = sizer._from_unit(np.array([pair[1] for pair in bounds]))
    # the hand's 8 um input device may go from 5.33 to 12 um, the top of its range
    assert low["input_w"] == pytest.approx(8.0 / 1.5)
    assert high["input_w"] == pytest.approx(12.0)
    assert sizer.reach_bounds(start, None) == [(0.0, 1.0)] * len(sizer.VARIABLES)
