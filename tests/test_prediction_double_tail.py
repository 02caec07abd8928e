"""The double-tail's equation model against ngspice on its schematic netlist.

As for the NAND2 comparator, the test holds the model to how the decision time moves with
the input, t(1 mV) - t(10 mV) and t(10 mV) - t(100 mV), within 30%, which a dropped log
term in the shared latch term breaks, and the delay at 10 mV within 25%. The two stages
of t0 are held to ngspice's waveform at ss, -40 C, 1.62 V, at the levels the model uses,
and the energy and the kickback within 30% at tt.
"""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from double_tail_ngspice import run_kickback, run_slope
from lapse import double_tail_model as model

ROOT = Path(__file__).resolve().parent.parent
SIZING = json.loads((ROOT / "designs/double_tail/sizing.json").read_text())
REPORT = ROOT / "build/prediction/double_tail.json"
CLOAD = 10e-15
CCOLUMN = 200e-15
VCM = 0.9

CORNERS = {"tt_27_1v80": ("tt", 27, 1.8), "ss_m40_1v62": ("ss", -40, 1.62)}
INPUTS = {"1mv": 1e-3, "10mv": 10e-3, "100mv": 100e-3}
SLOPE_TOLERANCE = 0.30
DELAY_TOLERANCE = 0.25
TOLERANCE = 0.30


def predict(name):
    process, temp, vdd = CORNERS[name]
    found = {}
    for size, vdiff in INPUTS.items():
        values = model.timing(SIZING, process, temp, vdd, VCM, vdiff, CLOAD)
        found[f"delay_{size}_ps"] = values["delay"] / 1e-12
        found[f"decision_{size}_ps"] = values["decision"] / 1e-12
        if size == "10mv":
            found.update(release_ps=values["t_release"] / 1e-12, latch_ps=values["t0"] / 1e-12,
                         release_v=values["release"], latch_v=values["latch"])
    found["energy_fj"] = model.energy(SIZING, process, temp, vdd, VCM, CLOAD, 1e-9) / 1e-15
    found["kickback_mv"] = model.kickback(SIZING, process, temp, vdd, VCM, CCOLUMN, CLOAD) / 1e-3
    return found


def simulate(folder, name, predicted):
    process, temp, vdd = CORNERS[name]
    slope = run_slope(folder / f"slope_{name}", process, temp, vdd, predicted["release_v"],
                      predicted["latch_v"], vcm=VCM)
    return {**slope, **run_kickback(folder / f"kickback_{name}", process, temp, vdd, vcm=VCM)}


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("double_tail")
    predicted = {name: predict(name) for name in CORNERS}
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        simulated = dict(zip(CORNERS, pool.map(lambda name: simulate(folder, name, predicted[name]),
                                               CORNERS)))
    found = {name: {"ngspice": simulated[name], "model": predicted[name]} for name in CORNERS}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps(found, indent=2) + "\n")
    return found


def relative_error(predicted, simulated):
    return predicted / simulated - 1


def differences(values, kind):
    return {"1 mV - 10 mV": values[f"{kind}_1mv_ps"] - values[f"{kind}_10mv_ps"],
            "10 mV - 100 mV": values[f"{kind}_10mv_ps"] - values[f"{kind}_100mv_ps"]}


SLOPE_CASES = [(corner, step) for corner in CORNERS for step in ("1 mV - 10 mV", "10 mV - 100 mV")]


@pytest.mark.parametrize("corner, step", SLOPE_CASES)
def test_decision_time_follows_the_input_as_ngspice(points, corner, step):
    predicted = differences(points[corner]["model"], "decision")[step]
    simulated = differences(points[corner]["ngspice"], "decision")[step]
    error = relative_error(predicted, simulated)
    assert abs(error) <= SLOPE_TOLERANCE, (
        f"double-tail, {corner}: decision time t({step}) is {predicted:.1f} ps in the model and "
        f"{simulated:.1f} ps in ngspice, {100 * error:+.0f}%: outside 30% of ngspice on the double-tail")


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_at_10_mv_within_a_quarter(points, corner):
    predicted = points[corner]["model"]["delay_10mv_ps"]
    simulated = points[corner]["ngspice"]["delay_10mv_ps"]
    error = relative_error(predicted, simulated)
    assert abs(error) <= DELAY_TOLERANCE, (
        f"double-tail, {corner}: delay at 10 mV is {predicted:.1f} ps in the model and "
        f"{simulated:.1f} ps in ngspice, {100 * error:+.0f}%")


@pytest.mark.parametrize("stage", ["release", "rise"])
def test_each_stage_of_t0_at_the_slow_corner(points, stage):
    model_values, simulated_values = points["ss_m40_1v62"]["model"], points["ss_m40_1v62"]["ngspice"]
    if stage == "release":
        predicted, simulated = model_values["release_ps"], simulated_values["release_ps"]
    else:
        predicted = model_values["latch_ps"] - model_values["release_ps"]
        simulated = simulated_values["latch_ps"] - simulated_values["release_ps"]
    error = relative_error(predicted, simulated)
    assert abs(error) <= TOLERANCE, (
        f"double-tail, ss_m40_1v62: the {stage} stage of t0 is {predicted:.1f} ps in the model and "
        f"{simulated:.1f} ps in ngspice, {100 * error:+.0f}%")


@pytest.mark.parametrize("figure", ["energy_fj", "kickback_mv"])
def test_energy_and_kickback_at_tt(points, figure):
    predicted = points["tt_27_1v80"]["model"][figure]
    simulated = points["tt_27_1v80"]["ngspice"][figure]
    error = relative_error(predicted, simulated)
    assert abs(error) <= TOLERANCE, (
        f"double-tail, tt_27_1v80: {figure} is {predicted:.1f} in the model and {simulated:.1f} in "
        f"ngspice, {100 * error:+.0f}%")
