"""Snapping sizes onto the kit's grid and minimums, and the kit look-up."""
import copy
import json
import math
from pathlib import Path

import pytest

import lapse.kit
from lapse.design import SizingError, check_sizing
from lapse.kit.sky130 import grid_steps, snap_device, snap_um

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/nand2_comparator/sizing.json"
HAND = Path(__file__).resolve().parent / "cases/sizing_hand.json"


@pytest.mark.parametrize("value, minimum, expected", [
    (0.41, 0.42, 0.42), (0.415, 0.42, 0.42), (0.419, 0.42, 0.42), (0.42, 0.42, 0.42),
    (0.421, 0.42, 0.42), (0.425, 0.42, 0.425),
    (0.145, 0.15, 0.15), (0.149, 0.15, 0.15), (0.15, 0.15, 0.15), (0.151, 0.15, 0.15),
    (0.155, 0.15, 0.155)])
def test_just_below_and_just_above_the_minimum(value, minimum, expected):
    assert snap_um(value, minimum) == expected


@pytest.mark.parametrize("value, expected", [
    (1.002, 1.0), (1.0024, 1.0), (1.003, 1.005), (1.0026, 1.005), (1.0025, 1.005),
    (2.0, 2.0), (0.4224, 0.42), (0.4226, 0.425), (3, 3.0)])
def test_just_off_the_grid_rounds_to_the_nearest_point(value, expected):
    snapped = snap_um(value, 0.42)
    assert snapped == expected
    assert grid_steps(snapped) is not None


def test_minimum_off_the_grid_is_taken_up():
    assert snap_um(0.1, 0.4201) == 0.425


@pytest.mark.parametrize("value", [0, 0.0, -0.005, -1, "1", None, True, math.nan, math.inf])
def test_non_positive_or_non_number_is_rejected(value):
    with pytest.raises(ValueError):
        snap_um(value, 0.42)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("l, expected", [(0.145, 0.15), (0.149, 0.15), (0.151, 0.15),
                                         (0.153, 0.155), (0.5, 0.5)])
def test_length_snaps_up_to_its_minimum(kind, l, expected):
    assert snap_device(kind, 1.0, l, 1) == (1.0, expected, 1)


@pytest.mark.parametrize("w, nf, expected", [
    (8.0, 4, 8.0),      # fingers of 2.0 um
    (8.013, 4, 8.02),   # fingers of 2.00325 um snap up to 2.005 um
    (8.007, 4, 8.0),    # fingers of 2.00175 um snap down to 2.0 um
    (2.0, 3, 1.995),    # fingers of 0.6667 um snap to 0.665 um, so W is no longer 2.0
    (0.84, 2, 0.84),    # fingers of 0.42 um, at the minimum
    (0.83, 2, 0.84),    # fingers of 0.415 um would fall under the minimum
    (0.9, 3, 1.26),     # fingers of 0.3 um would fall under the minimum
    (0.419, 1, 0.42), (0.421, 1, 0.42)])
def test_width_is_whole_fingers_on_the_grid(w, nf, expected):
    width, length, fingers = snap_device("nmos", w, 0.15, nf)
    assert (width, length, fingers) == (expected, 0.15, nf)
    finger = width / fingers
    assert grid_steps(finger) is not None and finger >= 0.42 - 1e-9


@pytest.mark.parametrize("kind, w, l, nf", [
    ("nokind", 1.0, 0.15, 1), ("NMOS", 1.0, 0.15, 1), ("nmos", 1.0, 0.15, 0),
    ("pmos", 1.0, 0.15, -1), ("nmos", 1.0, 0.15, 1.5), ("nmos", 1.0, 0.15, True),
    ("nmos", 0.0, 0.15, 1), ("pmos", 1.0, -0.15, 1), ("nmos", "1", 0.15, 1)])
def test_bad_device_is_rejected(kind, w, l, nf):
    with pytest.raises(ValueError):
        snap_device(kind, w, l, nf)


def test_snapped_devices_pass_the_sizing_check():
    sizing = json.loads(SIZING.read_text())
    for gate, device in sizing["gates"].items():
        for key in device:
            kind = key.split("_")[0]
            w, l, nf = snap_device(kind, device[key]["w"] * 1.0137, device[key]["l"] * 1.013,
                                   device[key]["nf"])
            device[key] = {"w": w, "l": l, "nf": nf}
    check_sizing(sizing)


@pytest.mark.parametrize("snapped, other", [("I0", "I1"), ("I1", "I0")])
def test_snapping_one_side_of_a_pair_leaves_it_unequal(snapped, other):
    """I0 and I1 are 8 um in 4 fingers in the hand sizing. A new width of 8.013 um snapped
    for one side only (8.02 um) is still rejected; 8.001 um snaps back to 8 um."""
    sizing = json.loads(HAND.read_text())
    assert sizing["gates"][other]["nmos_in"] == {"w": 8.0, "l": 0.5, "nf": 4}

    unequal = copy.deepcopy(sizing)
    w, l, nf = snap_device("nmos", 8.013, 0.5, 4)
    unequal["gates"][snapped]["nmos_in"] = {"w": w, "l": l, "nf": nf}
    with pytest.raises(SizingError, match="I0 and I1 must be sized equal"):
        check_sizing(unequal)

    w, l, nf = snap_device("nmos", 8.001, 0.5, 4)
    sizing["gates"][snapped]["nmos_in"] = {"w": w, "l": l, "nf": nf}
    check_sizing(sizing)


def test_unknown_kit_is_named():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        lapse.kit.get_kit("nokit")
    assert lapse.kit.get_kit("sky130") is lapse.kit.sky130
