"""The double-tail's equation model on its own, and the parse of its ngspice figures."""
import copy
import json
import math
from pathlib import Path

import pytest
import sympy as sp

from double_tail_ngspice import NgspiceError, figures_of, run_deck
from lapse import double_tail_model as model
from lapse import model as shared

ROOT = Path(__file__).resolve().parent.parent
SIZING = json.loads((ROOT / "designs/double_tail/sizing.json").read_text())
TT = ("tt", 27, 1.8)
SLOW = ("ss", -40, 1.62)
CLOAD = 10e-15


def test_latch_term_is_the_shared_one():
    assert model.REGENERATION == sp.log(shared.V_DD / (2 * model.DV0))
    assert model.REGENERATION.has(sp.log)


@pytest.mark.parametrize("corner", [TT, SLOW])
def test_either_sign_decides_alike(corner):
    positive = model.timing(SIZING, *corner, 0.9, 10e-3, CLOAD)
    negative = model.timing(SIZING, *corner, 0.9, -10e-3, CLOAD)
    for key in ("t_release", "t0", "dV0", "decision", "delay"):
        assert positive[key] == pytest.approx(negative[key], rel=1e-6), key


def test_smaller_inputs_decide_later():
    times = [model.timing(SIZING, *TT, 0.9, vdiff, CLOAD)["decision"] for vdiff in (1e-3, 10e-3, 100e-3)]
    assert times[0] > times[1] > times[2] > 0


def test_stages_add_up_to_the_decision():
    found = model.timing(SIZING, *TT, 0.9, 10e-3, CLOAD)
    assert found["t_release"] + found["t_rise"] + found["tlatch"] == pytest.approx(found["decision"])
    assert found["tlatch"] == pytest.approx(found["tau"] * math.log(0.9 / found["dV0"]))
    assert found["delay"] < found["decision"]


def test_low_common_mode_release_against_the_evaluate_phase():
    # at tt, -40 C, 1.62 V the release at Vcm 0.7 V lands inside the 1 ns phase
    margin = model.low_common_mode_margin(SIZING, "tt", -40, 1.62, 0.7, 1e-9, CLOAD)
    release = 1e-9 - margin
    assert 0 < release < 1e-9
    assert model.low_common_mode_margin(SIZING, "tt", -40, 1.62, 0.7, release + 5e-12, CLOAD) > 0
    assert model.low_common_mode_margin(SIZING, "tt", -40, 1.62, 0.7, release - 5e-12, CLOAD) == -math.inf
    assert model.low_common_mode_margin(SIZING, *SLOW, 0.7, 1e-9, CLOAD) == -math.inf


def test_weaker_input_device_sits_on_the_other_side():
    gains = model.time_gains(SIZING, *TT, 0.9, CLOAD)
    assert gains["M1"] == pytest.approx(-1.0, abs=0.05)
    assert gains["M3"] == 0.0


def test_kickback_grows_with_the_input_device():
    wide = copy.deepcopy(SIZING)
    for name in ("M1", "M2"):
        size = SIZING["devices"][name]
        wide["devices"][name] = dict(size, w=2 * size["w"], nf=2 * size["nf"])
    assert model.kickback(wide, *TT, 0.9, 200e-15) > 1.8 * model.kickback(SIZING, *TT, 0.9, 200e-15)


def test_unknown_or_missing_device_fails():
    with pytest.raises(model.ModelError, match="no device named M11"):
        model.devices(SIZING, "tt", 27, shifts={"M11": 0.01})
    broken = copy.deepcopy(SIZING)
    del broken["devices"]["MR2"]
    with pytest.raises(KeyError):
        model.timing(broken, *TT, 0.9, 10e-3, CLOAD)


# The parse of the decks' figures

def test_figures_are_read_once_each():
    assert figures_of("delay_ps = 245.2\nother = 3\n", ("delay_ps",), "deck") == {"delay_ps": 245.2}


@pytest.mark.parametrize("text, message", [
    ("delay_ps = failed\n", "measure delay_ps failed"),
    ("delay_ps = 1\ndelay_ps = 2\n", "printed 2 times"),
    ("delay_ps = 1.2.3\n", "is not a number"),
    ("delay_ps = nan\n", "delay_ps = nan"),
    ("other = 3\n", "printed 0 times"),
    ("tclk3 = failed\ndelay_ps = 3\n", "measure tclk3 failed"),
])
def test_garbled_or_missing_figure_fails(text, message):
    with pytest.raises(NgspiceError, match=message):
        figures_of(text, ("delay_ps",), "deck")


def test_deck_token_must_appear_once(tmp_path):
    with pytest.raises(NgspiceError, match="holds NOKIT 0 times"):
        run_deck(tmp_path, "double_tail_kickback.spice", {"NOKIT": "x"}, ("kickback_mv",))


def test_lapse_model_prints_every_row_at_every_corner(capsys, tmp_path):
    from lapse import cli
    from lapse.spec import load_spec

    # no sign-off run of the double-tail yet, so the ngspice column stays empty
    assert cli.main(["model", str(ROOT / "specs/double_tail.yaml"), str(ROOT / "designs/double_tail/sizing.json"),
                     "--simulated", str(tmp_path / "values.csv")]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ")][1:]
    spec = load_spec(ROOT / "specs/double_tail.yaml")
    assert [tuple(line.split(" | ")[:2]) for line in lines] == [
        (f"| {row.name}", corner.name) for row in spec.rows for corner in spec.corners]
    assert all(" none " not in line for line in lines if not line.startswith("| vcm_range"))
