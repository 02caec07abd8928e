import copy
import json
import math
from pathlib import Path

import pytest
import sympy as sp

from lapse import cli, model
from lapse.kit import sky130

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZING = json.loads((CASES / "sizing_hand.json").read_text())
TT = ("tt", 27, 1.8)
CLOAD = 10e-15


@pytest.fixture
def sizing():
    return copy.deepcopy(SIZING)


def timing(sizing, vdiff, corner=TT, vcm=0.9):
    return model.timing(sizing, *corner, vcm, vdiff, CLOAD)


def test_tlatch_carries_the_log_of_the_regeneration():
    assert model.TLATCH.has(sp.log)
    assert model.REGENERATION == sp.log(model.V_DD / (2 * model.DV0))


def test_device_law_matches_a_hand_calculation():
    # k (W/L) F^alpha with F = s ln(1 + e^((Vgs - Vt) / s)), at 0.5 V overdrive
    constants = {"k": 1e-4, "vt": 0.5, "alpha": 1.5, "smooth_v": 0.05, "dibl": 0.0, "body": 0.0,
                 "vdsat": 1.0, "ron_ohm_um": 1000.0, "cg_on_f_per_um": 1e-15,
                 "cgdo_f_per_um": 2e-16, "cd_off_f_per_um": 7e-16}
    device = model.Device("nmos", 2.0, 0.5, 1, constants)
    drive = 0.05 * math.log(1 + math.exp(10))
    assert device.current(1.0, 1.8) == pytest.approx(1e-4 * 4 * drive ** 1.5, rel=1e-9)
    step = 1e-6
    slope = (device.current(1.0 + step, 1.8) - device.current(1.0 - step, 1.8)) / (2 * step)
    assert device.gm(1.0, 1.8) == pytest.approx(slope, rel=1e-5)
    # a threshold raised by the drain or the body lowers the current
    shifted = model.Device("nmos", 2.0, 0.5, 1, dict(constants, dibl=0.1, body=0.2))
    assert shifted.current(1.0, 0.9, 0.5) < device.current(1.0, 0.9, 0.5)


@pytest.mark.parametrize("small, large", [(1e-3, 10e-3), (10e-3, 100e-3)])
def test_larger_input_decides_sooner(sizing, small, large):
    slow, fast = timing(sizing, small), timing(sizing, large)
    assert fast["decision"] < slow["decision"]
    assert fast["delay"] <= slow["delay"]
    assert fast["dV0"] > slow["dV0"]


def test_input_of_either_sign_gives_the_same_times(sizing):
    positive, negative = timing(sizing, 10e-3), timing(sizing, -10e-3)
    assert positive["lead"] > 0
    assert negative["decision"] == positive["decision"]
    assert negative["delay"] == positive["delay"]


def test_slow_corner_is_slower_than_fast(sizing):
    slow = timing(sizing, 10e-3, ("ss", -40, 1.62))
    fast = timing(sizing, 10e-3, ("ff", 125, 1.98))
    assert slow["delay"] > fast["delay"]
    assert slow["tau"] > fast["tau"]


def test_input_device_has_unit_time_gain(sizing):
    gains = model.time_gains(sizing, *TT, 0.9, CLOAD)
    assert gains["I0.n_in"] == pytest.approx(1.0, abs=0.05)
    # the pMOS on A slows C, the same way as a lower VINP
    assert gains["I2.p_a"] > 0


def test_smaller_input_pair_has_more_offset(sizing):
    residual = 1.75e-3
    committed, _ = model.offset_sigma(sizing, *TT, 0.9, CLOAD, residual)
    for gate in ("I0", "I1"):
        sizing["gates"][gate]["nmos"] = {"w": 3.0, "l": 0.15, "nf": 1}
    small, _ = model.offset_sigma(sizing, *TT, 0.9, CLOAD, residual)
    assert small > committed > residual


def test_offset_of_one_device_matches_pelgrom(sizing):
    # with every gain but the input device's at zero, sigma is sqrt(2) sigma_vt of it
    device = model.devices(sizing, *TT[:2])["I0.n_in"]
    sigma = sky130.vth_sigma_v("nmos", device.w, device.l)
    value = model.offset_function(1, 0, 0, 0, 0, 0, sigma, 1, 1, 1, 1, 1, 0.0)
    assert value == pytest.approx(math.sqrt(2) * sigma)


def test_low_common_mode_never_fires_with_the_committed_input_pmos(sizing):
    # the 1 um input pMOS holds A above I2's threshold at Vcm 0.7 V (decision bench runs)
    assert model.low_common_mode_margin(sizing, *TT, 0.7, 0.5e-9, CLOAD) == -math.inf
    assert model.low_common_mode_margin(sizing, *TT, 1.1, 0.5e-9, CLOAD) > 0


def test_energy_counts_the_clock_pins(sizing):
    with_crowbar = model.energy(sizing, *TT, 0.9, CLOAD, 0.55e-9)
    without = model.energy(sizing, *TT, 0.9, CLOAD, 0.0)
    assert with_crowbar > without > 0
    caps = model.node_caps(model.devices(sizing, *TT[:2]), CLOAD)
    clocks = 2 * (caps["CLK"] + caps["CLKN"]) * 1.8 ** 2
    assert without > clocks


def test_kickback_steps_up_at_the_rising_edge_and_down_at_the_falling_one(sizing):
    rising, falling = model.kickback_steps(sizing, *TT, 0.9, 200e-15)
    assert rising > 0 > falling
    assert model.kickback(sizing, *TT, 0.9, 200e-15) == max(rising, -falling)
    # a larger column takes a smaller step
    assert model.kickback(sizing, *TT, 0.9, 400e-15) < model.kickback(sizing, *TT, 0.9, 200e-15)


@pytest.mark.parametrize("steps", [(0.02, -0.05), (0.05, -0.02), (-0.05, 0.02)])
def test_largest_step_is_taken_in_size_whatever_its_order(steps):
    assert model.largest_step(steps) == 0.05


def test_delay_is_the_earlier_of_the_decision_and_the_common_crossing(sizing):
    # at 10 mV the outputs' common level passes VDD/2 before they are VDD/2 apart
    middle = timing(sizing, 10e-3)
    assert middle["delay"] < middle["decision"]
    # at 100 mV the leading output is VDD/2 below the other first
    large = timing(sizing, 100e-3)
    assert large["delay"] == large["decision"]


def test_area_of_the_committed_sizing_is_near_the_drawn_block(sizing):
    # the generator draws 17.94 x 15.85 um = 284.3 um2
    assert model.area(sizing) == pytest.approx(284.3, rel=0.05)


# Outlines printed by the layout generator for I0 and I1 sized apart, with I2 to I7 of the
# sizing committed before that change (random sizings of seed 7, drawn on 2026-12-26):
# clock columns wider or narrower than the input ones, more clock rows than input rows,
# and a long input pMOS that sets the pair's width
OTHER_GATES = {
    "I2": {"nmos": {"w": 0.86, "l": 0.15, "nf": 1}, "pmos": {"w": 3.68, "l": 0.15, "nf": 2}},
    "I4": {"nmos": {"w": 0.77, "l": 0.15, "nf": 1}, "pmos": {"w": 0.77, "l": 0.15, "nf": 1}},
    "I6": {"nmos": {"w": 1.57, "l": 0.15, "nf": 1}, "pmos": {"w": 1.54, "l": 0.15, "nf": 1}},
}
OUTLINES = [
    ((3.84, 0.29, 2), (2.725, 0.39, 1), (1.52, 0.15, 2), (0.44, 1.82, 1), 20.17, 11.615),
    ((1.28, 0.345, 1), (10.27, 0.205, 1), (1.415, 0.15, 1), (0.755, 1.675, 1), 19.96, 16.96),
    ((0.585, 0.45, 1), (6.195, 0.395, 3), (1.49, 0.15, 2), (0.755, 2.61, 1), 21.91, 13.445),
    ((1.15, 0.4, 2), (2.7, 0.245, 5), (1.74, 0.15, 2), (0.63, 1.105, 1), 18.86, 10.58),
    ((1.32, 0.32, 2), (11.62, 0.185, 1), (1.23, 0.15, 2), (0.755, 1.905, 1), 20.38, 19.25),
]


@pytest.mark.parametrize("clock, inputs, clock_pmos, input_pmos, width, height", OUTLINES)
def test_area_follows_the_drawn_outline_of_the_pair(clock, inputs, clock_pmos, input_pmos, width, height):
    pair = {key: dict(zip(("w", "l", "nf"), size)) for key, size in
            (("nmos_clk", clock), ("nmos_in", inputs), ("pmos_clk", clock_pmos), ("pmos_in", input_pmos))}
    gates = {"I0": pair, "I1": pair}
    for first, sizes in OTHER_GATES.items():
        gates[first] = gates[f"I{int(first[1]) + 1}"] = sizes
    assert model.area({"gates": gates}) == pytest.approx(width * height, rel=0.002)


def test_area_runs_smoothly_between_finger_counts(sizing):
    # the solver's finger count runs smoothly, and so must the area, with no step at a
    # whole count
    loose = json.loads(json.dumps(sizing))

    def area_at(fingers):
        for gate in ("I0", "I1"):
            loose["gates"][gate]["nmos_clk"]["nf"] = 1
            loose["gates"][gate]["nmos_in"]["nf"] = fingers
        return model.area(loose)

    for whole in (2, 3):
        assert area_at(whole - 1e-6) == pytest.approx(area_at(whole), abs=1e-3)
        assert area_at(whole + 1e-6) == pytest.approx(area_at(whole), abs=1e-3)
    areas = [area_at(fingers) for fingers in (2.0, 2.25, 2.5, 2.75, 3.0)]
    assert areas == sorted(areas)


def test_unknown_device_shift_fails(sizing):
    with pytest.raises(model.ModelError, match="no device named I9.n_in"):
        model.devices(sizing, *TT[:2], shifts={"I9.n_in": 0.01})


def test_unknown_process_fails(sizing):
    with pytest.raises(ValueError, match="unknown process 'nokit'"):
        model.timing(sizing, "nokit", 27, 1.8, 0.9, 10e-3, CLOAD)


def test_untabulated_temperature_fails(sizing):
    with pytest.raises(ValueError, match="not tabulated"):
        model.timing(sizing, "tt", 85, 1.8, 0.9, 10e-3, CLOAD)


# The lapse model command

def test_measured_terms_are_read(tmp_path):
    path = tmp_path / "measured.json"
    path.write_text('{"offset_residual_mV": 1.5}')
    assert cli.read_measured(path)["offset_residual_mV"] == 1.5


def test_residual_by_corner_stands_for_the_corners_it_does_not_name(tmp_path):
    from lapse import sizing as sizer
    from lapse.spec import load_spec

    spec = load_spec(ROOT / "specs/nand2_comparator.yaml")
    path = tmp_path / "measured.json"
    path.write_text('{"offset_residual_mV": {"tt_27_1v80": 1.5, "ff_125_1v62": 3.0}}')
    residual = cli.residual_volts(cli.read_measured(path), spec)
    assert sizer.residual_at(spec, residual, "ff_125_1v62") == pytest.approx(3.0e-3)
    assert sizer.residual_at(spec, residual, "tt_27_1v80") == pytest.approx(1.5e-3)
    assert sizer.residual_at(spec, residual, "ss_m40_1v62") == pytest.approx(1.5e-3)
    assert sizer.residual_at(spec, 2.0e-3, "ff_125_1v62") == 2.0e-3


@pytest.mark.parametrize("text, message", [
    ('{"offset_residual_mV": {"tt_27_1v80": 1.5, "ff_125_1v62": -1}}', "must be a number of at least 0"),
    ('{"offset_residual_mV": {"tt_27_1v80": "1.5"}}', "must be a number of at least 0"),
    ('{"offset_residual_mV": {}}', "must be a number of at least 0"),
    ('{"offset_residual_mV": -0.1}', "must be a number of at least 0"),
    ('{"offset_residual_mV": "1"}', "must be a number of at least 0"),
    ('{"offset": 1}', "must be a number of at least 0"),
    ('{"offset_residual_mV": 1', "not valid JSON at line 1"),
])
def test_bad_measured_terms_fail(tmp_path, text, message):
    path = tmp_path / "measured.json"
    path.write_text(text)
    with pytest.raises(cli.FigureError, match=message):
        cli.read_measured(path)


def test_missing_measured_terms_fail(tmp_path):
    with pytest.raises(cli.FigureError, match="cannot read"):
        cli.read_measured(tmp_path / "measured.json")


def test_simulated_figures_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "delay,tt_27_1v80 cload=10f vcm=0.9,332.7,ps,extracted\n"
                    "delay,ss_m40_1v62 cload=10f vcm=0.9,485.1,ps,extracted\n")
    figures = cli.read_simulated(path)
    assert figures["delay", "tt_27_1v80"] == 332.7
    assert figures["delay", "ss_m40_1v62"] == 485.1


def test_absent_simulated_figures_are_empty(tmp_path):
    assert cli.read_simulated(tmp_path / "values.csv") == {}


@pytest.mark.parametrize("text, message", [
    ("row,value\ndelay,1\n", "expected the columns row, where and value"),
    ("row,where,value\ndelay,tt_27_1v80,fast\n", "line 2: value 'fast' is not a number"),
])
def test_garbled_simulated_figures_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(cli.FigureError, match=message):
        cli.read_simulated(path)


@pytest.mark.parametrize("low, high", [(900e-12, 400e-12), (400e-12, 900e-12)])
def test_common_mode_row_takes_the_slower_end(monkeypatch, low, high):
    from lapse.spec import load_spec
    spec = load_spec(ROOT / "specs/nand2_comparator.yaml")
    decisions = {0.7: low, 1.1: high, 0.9: 300e-12}
    monkeypatch.setattr(model, "timing", lambda sizing, process, temp, vdd, vcm, vdiff, cload:
                        {"delay": 200e-12, "decision": decisions[round(vcm, 3)]})
    monkeypatch.setattr(model, "offset_sigma", lambda *arguments: (4e-3, {}))
    monkeypatch.setattr(model, "kickback", lambda *arguments: 5e-3)
    monkeypatch.setattr(model, "energy", lambda *arguments: 500e-15)
    figures = cli.predict(spec, SIZING, 1.75e-3, spec.corners[0])
    assert figures["vcm_range"] == pytest.approx(900.0)
    assert figures["decision"] == pytest.approx(300.0)


def test_command_fails_on_a_spec_of_an_unknown_kit(capsys):
    status = cli.main(["model", str(CASES / "spec_nokit.yaml"),
                       str(ROOT / "designs/nand2_comparator/sizing.json")])
    assert status == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_command_fails_on_a_truncated_sizing(capsys):
    status = cli.main(["model", str(ROOT / "specs/nand2_comparator.yaml"),
                       str(CASES / "sizing_truncated.json")])
    assert status == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_residual_scales_with_the_output_nmos_by_pelgrom(sizing):
    # measured at the hand sizing's 2 / 0.15 um I6 nMOS
    assert model.residual_share(sizing, 1.75e-3) == pytest.approx(1.75e-3)
    half = json.loads(json.dumps(sizing))
    for gate in ("I6", "I7"):
        half["gates"][gate]["nmos"]["w"] = 1.0
    share = model.residual_share(half, 1.75e-3)
    # the square root of two from the area, and more from the kit's small-width factor
    assert share == pytest.approx(1.75e-3 * sky130.vth_sigma_v("nmos", 1.0, 0.15) / sky130.vth_sigma_v("nmos", 2.0, 0.15))
    assert share > 2 ** 0.5 * 1.75e-3
