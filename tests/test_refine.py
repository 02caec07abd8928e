"""The refinement loop, its batch runner and its correction fit."""
import copy
import json
from pathlib import Path

import numpy as np
import pytest
import yaml

from lapse import refine
from lapse import sizing as sizer
from lapse.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZING = json.loads((CASES / "sizing_hand.json").read_text())

GOOD_DECK = """Charge of a capacitor through a resistor
Vsupply in 0 pulse(0 1 0 1p 1p 10n 20n)
Rseries in out 1k
Cload out 0 1p
.tran 10p 5n
.meas tran out_v find v(out) at=1n
.control
set num_threads=1
run
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def spec():
    return load_spec(CASES / "spec_refine.yaml")


# correction fit

def test_correction_is_the_least_squares_ratio():
    assert refine.fit_correction({"a": 100.0, "b": 200.0}, {"a": 150.0, "b": 300.0}) == pytest.approx(1.5)


def test_correction_of_scattered_figures_weights_the_larger_one():
    # minimises (f 100 - 120)^2 + (f 300 - 300)^2: f = (12000 + 90000) / (10000 + 90000)
    assert refine.fit_correction({"a": 100.0, "b": 300.0}, {"a": 120.0, "b": 300.0}) == pytest.approx(1.02)


def test_correction_without_a_common_corner_fails():
    with pytest.raises(refine.RunFailed, match="no corner"):
        refine.fit_correction({"a": 100.0}, {"b": 100.0})


@pytest.mark.parametrize("figures, worst", [({"ss": 500.0, "ff": 300.0}, "ss"),
                                             ({"ss": 300.0, "ff": 500.0}, "ff")])
def test_worst_corner_is_the_larger_figure_in_either_order(figures, worst):
    assert refine.worst_corner(figures) == worst
    assert refine.worst_corner(dict(reversed(list(figures.items())))) == worst


@pytest.mark.parametrize("slow, fast", [(480.0, 320.0), (320.0, 480.0)])
def test_model_picks_the_worse_corner_in_either_order(spec, monkeypatch, slow, fast):
    figures = {"tt_27_1v80": 300.0, "ss_m40_1v62": slow, "ff_125_1v98": fast}

    def predict(spec, sizing, corner, residual_v, rows):
        value = figures[corner.name]
        return {"delay": value, "decision": value, "energy": value, "reset": value, "area": 200.0, "kickback": value,
                "offset_sigma": 4.0, "offset_3sigma": 12.0}

    monkeypatch.setattr(sizer, "predict", predict)
    picks, _ = sizer.worst_corners(spec, SIZING, 0.0, {})
    expected = "ss_m40_1v62" if slow > fast else "ff_125_1v98"
    assert picks["delay"] == [expected]
    assert picks["decision"] == [expected]
    assert picks["offset_sigma"] == ["tt_27_1v80"]


def test_offset_statistics_bound_a_shifted_mean():
    samples = [-1.0, 1.0, 3.0]
    found = refine.offset_statistics(samples)
    assert found["mean"] == pytest.approx(1.0)
    assert found["sigma"] == pytest.approx(2.0)
    assert found["bound"] == pytest.approx(7.0)
    assert refine.offset_statistics([-value for value in samples])["bound"] == pytest.approx(7.0)


def test_one_offset_sample_fails():
    with pytest.raises(refine.RunFailed, match="fewer than two"):
        refine.offset_statistics([1.0])


# figures of a run

def test_figures_are_read_from_the_log():
    log = "Circuit: x\ndelay_ps            =  3.1e+02\nenergy_fJ = 250\n"
    assert refine.read_figures(log, ("delay_ps", "energy_fJ"), "run") == {"delay_ps": 310.0, "energy_fJ": 250.0}


@pytest.mark.parametrize("log, message", [("energy_fJ = 250\n", "printed 0 times"),
                                           ("delay_ps = 1\ndelay_ps = 2\n", "printed 2 times"),
                                           ("delay_ps = failed\n", "not a number")])
def test_missing_repeated_or_garbled_figure_fails(log, message):
    with pytest.raises(refine.RunFailed, match=message):
        refine.read_figures(log, ("delay_ps",), "run r1")


# batch of ngspice runs

def test_batch_runs_every_deck_in_worker_folders(tmp_path):
    decks = {f"charge{index}": (GOOD_DECK, ("out_v",)) for index in range(3)}
    found = refine.run_batch(decks, tmp_path, worker_count=2)
    # 1 - exp(-1 ns / 1 ns)
    assert all(value["out_v"] == pytest.approx(0.632, abs=0.005) for value in found.values())
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker0", "worker1"]


def test_batch_names_every_run_that_failed(tmp_path):
    garbled = (CASES / "garbled_bench.spice").read_text()
    decks = {"first_garbled": (garbled, ("delay_ps",)), "second_garbled": (garbled, ("delay_ps",))}
    with pytest.raises(refine.RunFailed, match="2 ngspice runs failed") as error:
        refine.run_batch(decks, tmp_path, worker_count=2)
    assert "run first_garbled" in str(error.value) and "run second_garbled" in str(error.value)


def test_batch_with_a_garbled_deck_fails_naming_the_run(tmp_path):
    decks = {"charge": (GOOD_DECK, ("out_v",)),
             "garbled_bench": ((CASES / "garbled_bench.spice").read_text(), ("delay_ps",))}
    with pytest.raises(refine.RunFailed, match=r"ngspice run garbled_bench failed"):
        refine.run_batch(decks, tmp_path, worker_count=2)


# the loop, on a stand-in for ngspice

class StandIn:
    """ngspice figures as the model's times a factor for each round, and offset samples
    from a fixed draw."""

    def __init__(self, spec, factors, sigma_mv=3.0, sigma_by_corner=None):
        self.spec, self.factors, self.sigma_mv = spec, factors, sigma_mv
        self.sigma_by_corner = sigma_by_corner or {}
        self.batches = 0

    def run_batch(self, decks, folder, worker_count=None, progress=None):
        factor = self.factors[min(self.batches, len(self.factors) - 1)]
        self.batches += 1
        found = {}
        draw = np.random.default_rng(5).normal(0.0, self.sigma_mv, len(decks))
        for corner_name, sigma in self.sigma_by_corner.items():
            names = sorted(name for name in decks if name.startswith(f"offset_{corner_name}_"))
            if not names:
                continue
            # a draw scaled to this sample sigma exactly, about a zero mean
            values = np.random.default_rng(7).normal(0.0, 1.0, len(names))
            values = (values - values.mean()) / values.std(ddof=1) * sigma
            for name, value in zip(names, values):
                found[name] = {"offset_mV": float(value)}
        for index, name in enumerate(sorted(decks)):
            if name in found:
                continue
            if name.startswith("offset"):
                found[name] = {"offset_mV": float(draw[index])}
                continue
            bench, corner_name = name.split("_", 1)
            corner = self.spec.corner(corner_name)
            figures = sizer.predict(self.spec, SIZING, corner, 0.0, ("delay", "decision"))
            found[name] = {"delay_ps": figures["delay"] * factor, "energy_fJ": 500.0,
                           "resolve_ps": figures["decision"] * factor, "reset_level_pct": 100.0}
        return found


@pytest.fixture
def quick(monkeypatch):
    """The loop with the model's solve replaced by the committed sizing, and no netlist."""
    def solve_on_grid(problem, start_values, evaluations=0, attempts=0, reach=None):
        return copy.deepcopy(SIZING), 1, {}

    monkeypatch.setattr(sizer, "solve_on_grid", solve_on_grid)
    monkeypatch.setattr(refine, "netlist", lambda sizing, folder: Path(folder) / "none.spice")
    monkeypatch.setattr(refine, "deck", lambda job, sizing, path, spec: job.name)
    monkeypatch.setattr(refine, "settle_models", lambda spec, sizing, folder, worker_count=None: (sizing, 0))


def test_refinement_that_meets_at_once_stops_after_one_round(spec, tmp_path, monkeypatch, quick):
    stand_in = StandIn(spec, [1.2])
    monkeypatch.setattr(refine, "run_batch", stand_in.run_batch)
    outcome = refine.refine(spec, SIZING, tmp_path, 0.0, rounds=3, samples=8, report=lambda record: None)
    assert outcome.met and len(outcome.rounds) == 1
    assert outcome.corrections["delay"] == pytest.approx(1.2, rel=1e-6)
    # the worst corners, then every corner with both benches, then the samples
    assert stand_in.batches == 3
    assert outcome.rounds[0]["every_corner"]
    assert set(outcome.final["with_layout"]["delay"]) == {corner.name for corner in spec.corners}


def test_refinement_that_never_meets_stops_at_its_round_limit(spec, tmp_path, monkeypatch, quick):
    stand_in = StandIn(spec, [3.0])
    monkeypatch.setattr(refine, "run_batch", stand_in.run_batch)
    outcome = refine.refine(spec, SIZING, tmp_path, 0.0, rounds=3, samples=8, report=lambda record: None)
    assert not outcome.met
    assert len(outcome.rounds) == 3
    assert all(record["offset"] is None for record in outcome.rounds)


def test_refinement_runs_mismatch_only_once_the_corners_are_met(spec, tmp_path, monkeypatch, quick):
    stand_in = StandIn(spec, [3.0, 1.1])
    monkeypatch.setattr(refine, "run_batch", stand_in.run_batch)
    outcome = refine.refine(spec, SIZING, tmp_path, 0.0, rounds=3, samples=8, report=lambda record: None)
    assert outcome.met and len(outcome.rounds) == 2
    assert outcome.rounds[0]["offset"] is None and outcome.rounds[1]["offset"] is not None


def _hot_spec(tmp_path):
    data = yaml.safe_load((CASES / "spec_refine.yaml").read_text())
    data["mismatch_corners"] = ["tt_27_1v80", "ff_125_1v98"]
    data["mismatch_samples"] = 200
    path = tmp_path / "spec_hot.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return load_spec(path)


@pytest.mark.parametrize("scale, met", [(0.99, True), (1.01, False)])
def test_offset_at_a_mismatch_corner_holds_the_round(tmp_path, monkeypatch, quick, scale, met):
    # the hot corner's samples just inside and just past the sampled sigma's bound
    spec = _hot_spec(tmp_path)
    bound = sizer.limit(spec, "offset_sigma", "ff_125_1v98")
    stand_in = StandIn(spec, [1.2], sigma_by_corner={"tt_27_1v80": 2.0, "ff_125_1v98": bound * scale})
    monkeypatch.setattr(refine, "run_batch", stand_in.run_batch)
    outcome = refine.refine(spec, SIZING, tmp_path / "work", 0.0, rounds=1, samples=8,
                            report=lambda record: None)
    assert set(outcome.offset) == {"tt_27_1v80", "ff_125_1v98"}
    assert outcome.offset["ff_125_1v98"]["sigma"] == pytest.approx(bound * scale)
    assert outcome.offset["tt_27_1v80"]["sigma"] == pytest.approx(2.0)
    assert outcome.met is met
    slack = outcome.rounds[-1]["slack"]
    assert (slack["offset_sigma@ff_125_1v98"] >= 0) is met
    # each corner keeps its own ratio to the model, the typical one the row's factor too
    typical = sizer.predict(spec, SIZING, spec.corner("tt_27_1v80"), 0.0, ("offset_sigma",))
    hot = sizer.predict(spec, SIZING, spec.corner("ff_125_1v98"), 0.0, ("offset_sigma",))
    assert outcome.observed["offset_sigma", "ff_125_1v98"] == pytest.approx(bound * scale / hot["offset_sigma"])
    assert outcome.corrections["offset_sigma"] == pytest.approx(2.0 / typical["offset_sigma"])


# layout factors

def test_extracted_figures_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "delay,tt_27_1v80 cload=10f vcm=0.9,332.7,ps,layout\n"
                    "decision,tt_27_1v80 cload=10f vcm=0.9,432.2,ps,layout\n"
                    "delay,tt_27_1v80,300,ps,schematic\n")
    assert refine.read_extracted(path) == {"delay": {"tt_27_1v80": 332.7}, "decision": {"tt_27_1v80": 432.2}}


@pytest.mark.parametrize("text, message", [
    ("row,where,value\n", "expected the columns"),
    ("row,where,value,unit,netlist\ndelay,tt,abc,ps,layout\ndecision,tt,1,ps,layout\n", "not a number"),
    ("row,where,value,unit,netlist\ndelay,tt,1,ps,layout\n", "no extracted figures of the row decision"),
])
def test_garbled_extracted_figures_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(refine.RunFailed, match=message):
        refine.read_extracted(path)


def test_missing_extracted_figures_fail(tmp_path):
    with pytest.raises(refine.RunFailed, match="cannot read"):
        refine.read_extracted(tmp_path / "values.csv")


def test_committed_layout_factors_cover_every_corner():
    spec = load_spec(ROOT / "specs/nand2_comparator.yaml")
    factors = refine.read_layout_factors(ROOT / "designs/nand2_comparator/layout_factor.json", spec)
    assert all(1.0 < value < 2.0 for row in factors.values() for value in row.values())
    found, outside = refine.look_up_factors(factors, spec, spec)
    assert found == {row: dict(factors[row]) for row in refine.LAYOUT_ROWS} and outside == []


def _own_corners(tmp_path, corners):
    """The NAND2 comparator's specification with a corner box of its own."""
    data = yaml.safe_load((ROOT / "specs/nand2_comparator.yaml").read_text())
    data["supply"] = "1.7 V"
    data["corners"] = [{"name": name, "process": process, "temp": f"{temp} degC", "vdd": f"{vdd} V"}
                       for name, process, temp, vdd in corners]
    # the committed mismatch corners are not in this box, so it samples at its typical one
    del data["mismatch_corners"], data["mismatch_samples"]
    path = tmp_path / "own_box.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return load_spec(path)


def test_a_corner_box_of_its_own_takes_the_nearest_measured_corner(tmp_path):
    measured = load_spec(ROOT / "specs/nand2_comparator.yaml")
    factors = refine.read_layout_factors(ROOT / "designs/nand2_comparator/layout_factor.json", measured)
    spec = _own_corners(tmp_path, [("typical", "tt", 27, 1.8), ("hot_high", "ff", 100, 1.9),
                                   ("cold_low", "ff", -20, 1.7), ("slow_low", "ss", -40, 1.5),
                                   ("slow_hot", "ss", 150, 1.8)])
    found, outside = refine.look_up_factors(factors, measured, spec)
    for row in refine.LAYOUT_ROWS:
        assert found[row]["typical"] == factors[row]["tt_27_1v80"]
        assert found[row]["hot_high"] == factors[row]["ff_125_1v98"]
        assert found[row]["cold_low"] == factors[row]["ff_m40_1v62"]
        assert found[row]["slow_low"] == factors[row]["ss_m40_1v62"]
    assert outside == ["slow_low", "slow_hot"]


def test_a_corner_box_of_its_own_was_refused_by_name(tmp_path):
    # the case that reading the factors at the specification's own corner names failed on
    spec = _own_corners(tmp_path, [("typical", "tt", 27, 1.7)])
    with pytest.raises(refine.RunFailed, match="factors.delay.typical must be a positive number"):
        refine.read_layout_factors(ROOT / "designs/nand2_comparator/layout_factor.json", spec)


def test_layout_factors_without_a_corner_fail(tmp_path, spec):
    data = json.loads((ROOT / "designs/nand2_comparator/layout_factor.json").read_text())
    del data["factors"]["delay"]["ss_m40_1v62"]
    path = tmp_path / "layout_factor.json"
    path.write_text(json.dumps(data))
    with pytest.raises(refine.RunFailed, match="factors.delay.ss_m40_1v62"):
        refine.read_layout_factors(path, spec)


# kit model check

REFUSED = ("ngspice run model_fs_m40 stopped: Fatal error: detected during BSIM4v5.5.0 parameter "
           "checking for     model xi0_nmos_in:nshort_model.14 of device instance m.xi0_nmos_in.msky130_fd_pr__nfet_01v8")


def test_refused_device_is_named_from_the_error():
    assert refine.failing_device(REFUSED, SIZING) == ("I0", "nmos_in", "nmos")
    assert refine.failing_device(REFUSED.replace("xi0_nmos_in", "xi2_pmos"), SIZING) == ("I2", "pmos", "pmos")
    assert refine.failing_device(REFUSED.replace("xi0_nmos_in", "xi0_pmos_clk"), SIZING) == ("I0", "pmos_clk", "pmos")
    assert refine.failing_device("ngspice run x stopped: Error: unknown subckt", SIZING) is None


def test_model_check_deck_holds_every_device_once(spec):
    deck = refine.model_check_deck(SIZING, spec.corner("ss_m40_1v62"))
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in deck
    assert ".temp -40" in deck
    # each device and its one-finger twin
    assert deck.count("sky130_fd_pr__nfet_01v8 L=") == 10
    assert deck.count("sky130_fd_pr__pfet_01v8 L=") == 10
    assert "xI0_nmos_in dxI0_nmos_in vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4" in deck
    assert "xI0_nmos_in_one dxI0_nmos_in_one vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1" in deck
    assert "xI0_nmos_clk dxI0_nmos_clk vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4" in deck
    assert "xI2_pmos dxI2_pmos 0 vdd vdd sky130_fd_pr__pfet_01v8" in deck
    assert "echo current_ratio_xi2_pmos = $&ratio" in deck


def test_model_corners_take_each_process_and_temperature_once(spec):
    corners = refine.model_corners(spec)
    assert [(corner.process, corner.temp) for corner in corners] == [
        ("ff", 125.0), ("ss", -40.0), ("tt", 27.0)]


def refuse_once(monkeypatch):
    """A batch runner whose first model check refuses I0's nMOS and whose next ones pass."""
    calls = []

    def run_batch(decks, folder, worker_count=None, progress=None):
        calls.append(decks)
        if len(calls) == 1:
            raise refine.RunFailed(REFUSED)
        return {name: {figure: 1.0 for figure in figures} for name, (_, figures) in decks.items()}

    monkeypatch.setattr(refine, "run_batch", run_batch)


def test_refused_device_is_drawn_in_fewer_fingers(spec, monkeypatch):
    refuse_once(monkeypatch)
    fixed, spent = refine.settle_models(spec, SIZING, "unused")
    # three fingers of 2.665 um on the grid
    assert fixed["gates"]["I0"]["nmos_in"] == fixed["gates"]["I1"]["nmos_in"] == {"w": 7.995, "l": 0.5, "nf": 3}
    assert fixed["gates"]["I0"]["nmos_clk"] == SIZING["gates"]["I0"]["nmos_clk"]
    assert fixed["gates"]["I2"] == SIZING["gates"]["I2"]
    assert spent == 2 * len(refine.model_corners(spec))


def test_refused_single_finger_moves_to_the_next_bin_length(spec, monkeypatch):
    sizing = copy.deepcopy(SIZING)
    for gate in ("I0", "I1"):
        sizing["gates"][gate]["nmos_in"] = {"w": 2.0, "l": 0.725, "nf": 1}
    refuse_once(monkeypatch)
    fixed, _ = refine.settle_models(spec, sizing, "unused")
    assert fixed["gates"]["I0"]["nmos_in"] == {"w": 2.0, "l": 0.5, "nf": 1}


def test_refused_single_finger_at_the_shortest_length_fails(spec, monkeypatch):
    sizing = copy.deepcopy(SIZING)
    for gate in ("I0", "I1"):
        sizing["gates"][gate]["nmos_in"] = {"w": 2.0, "l": 0.15, "nf": 1}

    def run_batch(decks, folder, worker_count=None, progress=None):
        raise refine.RunFailed(REFUSED)

    monkeypatch.setattr(refine, "run_batch", run_batch)
    with pytest.raises(refine.RunFailed, match="refuses I0 nmos_in at 2 / 0.15 um in one finger"):
        refine.settle_models(spec, sizing, "unused")


@pytest.mark.parametrize("ratio, redrawn", [(0.69, True), (0.71, False), (1 / 0.69, True), (1 / 0.71, False)])
def test_device_off_one_finger_is_drawn_in_fewer_fingers(spec, monkeypatch, ratio, redrawn):
    sizing = copy.deepcopy(SIZING)
    for gate in ("I2", "I3"):
        sizing["gates"][gate]["pmos"] = {"w": 5.55, "l": 0.15, "nf": 3}
    calls = []

    def run_batch(decks, folder, worker_count=None, progress=None):
        calls.append(decks)
        found = {name: {figure: 1.0 for figure in figures} for name, (_, figures) in decks.items()}
        if len(calls) == 1:
            found[sorted(found)[0]]["current_ratio_xi2_pmos"] = ratio
        return found

    monkeypatch.setattr(refine, "run_batch", run_batch)
    fixed, spent = refine.settle_models(spec, sizing, "unused")
    expected = {"w": 5.55, "l": 0.15, "nf": 2} if redrawn else sizing["gates"]["I2"]["pmos"]
    assert fixed["gates"]["I2"]["pmos"] == fixed["gates"]["I3"]["pmos"] == expected
    assert len(calls) == (2 if redrawn else 1)


def test_missing_current_ratio_fails(spec, monkeypatch):
    def run_batch(decks, folder, worker_count=None, progress=None):
        return {name: {"model_check": 1.0} for name in decks}

    monkeypatch.setattr(refine, "run_batch", run_batch)
    with pytest.raises(KeyError):
        refine.settle_models(spec, SIZING, "unused")


def test_kit_models_three_fingers_of_pmos_weak_and_two_fingers_run(spec, tmp_path):
    # found by a sizing run: pfet_01v8 5.55 / 0.15 um in three fingers carries a seventh of
    # the current of two, and the comparator lost its large decisions
    sizing = copy.deepcopy(SIZING)
    for gate in ("I2", "I3"):
        sizing["gates"][gate]["pmos"] = {"w": 5.55, "l": 0.15, "nf": 3}
    fixed, _ = refine.settle_models(spec, sizing, tmp_path)
    assert fixed["gates"]["I2"]["pmos"] == {"w": 5.55, "l": 0.15, "nf": 2}


def test_kit_models_two_fingers_of_long_nmos_strong_and_one_finger_runs(spec, tmp_path):
    # found by a sizing run: nfet_01v8 3.54 / 0.6 um in two fingers carries five times the
    # current of one finger at ss, -40 C, and the decision bench did not settle
    sizing = copy.deepcopy(SIZING)
    for gate in ("I0", "I1"):
        sizing["gates"][gate]["nmos_in"] = {"w": 3.54, "l": 0.6, "nf": 2}
    fixed, _ = refine.settle_models(spec, sizing, tmp_path)
    assert fixed["gates"]["I0"]["nmos_in"] == {"w": 3.54, "l": 0.6, "nf": 1}


def test_kit_refuses_a_binned_geometry_and_takes_it_in_two_fingers(spec, tmp_path):
    # found by a sizing run: nfet_01v8 5.685 / 0.45 um in three fingers stops ngspice at fs, -40 C
    sizing = copy.deepcopy(SIZING)
    for gate in ("I0", "I1"):
        sizing["gates"][gate]["nmos_in"] = {"w": 5.685, "l": 0.45, "nf": 3}
    fixed, _ = refine.settle_models(spec, sizing, tmp_path)
    assert fixed["gates"]["I0"]["nmos_in"] == {"w": 5.69, "l": 0.45, "nf": 2}


class CornerStandIn(StandIn):
    """The model's figures times 1.1, except at one corner, where ngspice is far slower."""

    def __init__(self, spec, slow_corner):
        super().__init__(spec, [1.1])
        self.slow_corner = slow_corner
        self.names = []

    def run_batch(self, decks, folder, worker_count=None, progress=None):
        self.names.append(sorted(decks))
        found = super().run_batch(decks, folder, worker_count, progress)
        for name, figures in found.items():
            if name.endswith(self.slow_corner) and "delay_ps" in figures:
                figures["delay_ps"] *= 3
        return found


def test_corner_that_misses_in_the_full_check_is_run_in_every_later_round(spec, tmp_path, monkeypatch, quick):
    stand_in = CornerStandIn(spec, "ff_125_1v98")
    monkeypatch.setattr(refine, "run_batch", stand_in.run_batch)
    outcome = refine.refine(spec, SIZING, tmp_path, 0.0, rounds=2, samples=8, report=lambda record: None)
    assert not outcome.met
    # round 1: the model's worst corners, then every corner; round 2 starts with the miss
    assert "transient_ff_125_1v98" in stand_in.names[2]
    assert outcome.rounds[1]["slack"]["delay@ff_125_1v98"] < 0


def test_refinement_stops_unmet_when_the_model_finds_no_sizing(spec, tmp_path, monkeypatch, quick):
    stand_in = StandIn(spec, [3.0])
    monkeypatch.setattr(refine, "run_batch", stand_in.run_batch)
    calls = []

    def solve_on_grid(problem, start_values, evaluations=0, attempts=0, reach=None):
        calls.append(reach)
        if len(calls) > 1:
            raise sizer.SizingFailed("the model finds no sizing that holds every row: delay@ss -0.1")
        return copy.deepcopy(SIZING), 1, {}

    monkeypatch.setattr(sizer, "solve_on_grid", solve_on_grid)
    outcome = refine.refine(spec, SIZING, tmp_path, 0.0, rounds=3, samples=8, report=lambda record: None)
    assert not outcome.met and len(outcome.rounds) == 1
    assert "no sizing" in outcome.rounds[-1]["stopped"]
    # the first solve stays near its start, the next near the sizing that ran
    assert calls == [refine.FIRST_REACH, refine.REACH]
    assert set(outcome.final["with_layout"]["delay"]) == {corner.name for corner in spec.corners}


def test_netlist_is_written_with_pdk_unset(tmp_path, monkeypatch):
    # a new shell has PDK_ROOT but may lack PDK, which the kit's xschemrc needs
    monkeypatch.delenv("PDK", raising=False)
    path = refine.netlist(SIZING, tmp_path)
    text = path.read_text()
    assert ".subckt nand2_comparator VINP VINM CLK CLKN OUTP OUTM VDD VSS" in text
    assert "sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4" in text


def test_netlist_without_the_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(refine.RunFailed, match="PDK_ROOT"):
        refine.netlist(SIZING, tmp_path)


@pytest.mark.parametrize("level, met", [(99.89, False), (99.91, True)])
def test_refinement_holds_the_reset_within_a_tenth_of_a_percent(spec, level, met):
    # the reset row itself allows 1%, but a residue of 0.2% showed in the memory row
    assert (refine._judge(spec, "reset", level) >= 0) == met


@pytest.mark.parametrize("factors", [{"tt_27_1v80": 1.3, "ss_m40_1v62": 1.6}, {"tt_27_1v80": 1.6, "ss_m40_1v62": 1.3}])
def test_first_solve_slows_the_reset_by_the_largest_delay_factor(spec, tmp_path, monkeypatch, quick, factors):
    stand_in = StandIn(spec, [3.0])
    monkeypatch.setattr(refine, "run_batch", stand_in.run_batch)
    seen = []

    def solve_on_grid(problem, start_values, evaluations=0, attempts=0, reach=None):
        seen.append(dict(problem.corrections))
        raise sizer.SizingFailed("stop here")

    monkeypatch.setattr(sizer, "solve_on_grid", solve_on_grid)
    with pytest.raises(sizer.SizingFailed):
        refine.refine(spec, SIZING, tmp_path, 0.0, layout={"delay": factors}, rounds=1, samples=8,
                      report=lambda record: None)
    assert seen[0]["reset"] == pytest.approx(1.6)


def test_lapse_size_reads_the_factors_for_a_corner_box_of_its_own(tmp_path, monkeypatch):
    from lapse import cli

    spec = _own_corners(tmp_path, [("typical", "tt", 27, 1.7), ("slow_low", "ss", -40, 1.5)])
    seen = {}

    class Stop(Exception):
        pass

    def stop(spec, start, work, residual_v, layout=None, **settings):
        seen["layout"] = layout
        raise Stop

    monkeypatch.setattr(refine, "refine", stop)
    with pytest.raises(Stop):
        cli.size(cli.argparse.Namespace(spec=str(spec.path), out=str(tmp_path / "design"),
                                        work=str(tmp_path / "work"), measured=None, layout_factors=None,
                                        benches=str(tmp_path / "benches"), rounds=1, workers=1))
    assert set(seen["layout"]["delay"]) == {"typical", "slow_low"}
