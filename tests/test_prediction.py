"""The uncorrected equation model against ngspice on the committed schematic netlist.

Delay alone does not show a dropped log term: a fixed 10 mV input moves tlatch by a
near-constant amount that a correction factor would absorb. The test therefore holds
the model to how the decision time moves with the input, t(1 mV) - t(10 mV) and
t(10 mV) - t(100 mV), within 30%, and the delay at 10 mV within 25%. Model and
ngspice use the same models, the kit's combined library.
"""
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lapse import model
from lapse.benches import render_bench
from lapse.topologies import nand2_comparator as NAND2

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/nand2_comparator/nand2_comparator.spice"
SIZING = json.loads((ROOT / "designs/nand2_comparator/sizing.json").read_text())
REPORT = ROOT / "build/prediction/report.json"
CLOAD = 10e-15
VCM = 0.9

# (process, temperature, supply): the typical point and the slow corner of the review run
CORNERS = {"tt_27_1v80": ("tt", 27, 1.8), "ss_27_1v62": ("ss", 27, 1.62)}
INPUTS = {"small": 1e-3, "middle": 10e-3, "large": 100e-3}
SLOPE_TOLERANCE = 0.30
DELAY_TOLERANCE = 0.25
GAIN_TOLERANCE = 0.30
THRESHOLD_SHIFT = 0.02


def ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=900, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    return log


def figures(log, names):
    found = {}
    for name in names:
        # ngspice prints measure names in lower case
        values = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.M | re.I)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        found[name] = float(values[0])
    return found


def slope_deck(process, temp, vdd):
    deck = (ROOT / "benches/nand2_comparator/slope.spice").read_text()
    replacements = [
        (r"^(\.lib \S+) tt$", rf"\1 {process}"),
        (r"^\.include \.\./.*$", f".include {NETLIST}"),
        (r"^\.temp 27$", f".temp {temp:g}"),
        (r"^\.param vdd=1\.8$", f".param vdd={vdd:g}"),
    ]
    for pattern, replacement in replacements:
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        assert count == 1, f"the slope bench no longer has one line matching {pattern}"
    return deck


def run_slope(tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "slope.spice").write_text(slope_deck(*CORNERS[name]))
    names = [f"{kind}_{size}_ps" for kind in ("delay", "decision") for size in INPUTS]
    return figures(ngspice(folder, "slope.spice"), names)


def predict(name):
    process, temp, vdd = CORNERS[name]
    found = {}
    for size, vdiff in INPUTS.items():
        values = model.timing(SIZING, process, temp, vdd, VCM, vdiff, CLOAD)
        found[f"delay_{size}_ps"] = values["delay"] / 1e-12
        found[f"decision_{size}_ps"] = values["decision"] / 1e-12
    return found


def differences(values, kind):
    return {"1 mV - 10 mV": values[f"{kind}_small_ps"] - values[f"{kind}_middle_ps"],
            "10 mV - 100 mV": values[f"{kind}_middle_ps"] - values[f"{kind}_large_ps"]}


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slope")
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        simulated = dict(zip(CORNERS, pool.map(lambda name: run_slope(folder, name), CORNERS)))
    found = {name: {"ngspice": simulated[name], "model": predict(name)} for name in CORNERS}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps(found, indent=2) + "\n")
    return found


def relative_error(predicted, simulated):
    return predicted / simulated - 1


# At LAPSE's sizing the model's decision time moves 61.8 ps from 1 to 10 mV at tt against
# 89.9 ps in ngspice (-31%, make prediction of 2026-12-27).
SLOPE_MISSES = {("tt_27_1v80", "1 mV - 10 mV")}
SLOPE_CASES = [pytest.param(corner, step, marks=pytest.mark.xfail(
                   strict=True, reason="miss: the decision time's step from 1 to 10 mV at tt"))
               if (corner, step) in SLOPE_MISSES else (corner, step)
               for corner in CORNERS for step in ("1 mV - 10 mV", "10 mV - 100 mV")]


@pytest.mark.parametrize("corner, step", SLOPE_CASES)
def test_decision_time_follows_the_input_as_ngspice(points, corner, step):
    predicted = differences(points[corner]["model"], "decision")[step]
    simulated = differences(points[corner]["ngspice"], "decision")[step]
    error = relative_error(predicted, simulated)
    assert abs(error) <= SLOPE_TOLERANCE, (
        f"{corner}: decision time t({step}) is {predicted:.1f} ps in the model and "
        f"{simulated:.1f} ps in ngspice, {100 * error:+.0f}%: outside 30% of ngspice on the NAND2 comparator")


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_at_10_mv_within_a_quarter(points, corner):
    predicted = points[corner]["model"]["delay_middle_ps"]
    simulated = points[corner]["ngspice"]["delay_middle_ps"]
    error = relative_error(predicted, simulated)
    assert abs(error) <= DELAY_TOLERANCE, (
        f"{corner}: delay at 10 mV is {predicted:.1f} ps in the model and {simulated:.1f} ps "
        f"in ngspice, {100 * error:+.0f}%")


# The output that falls first crosses VDD/2 while both outputs are still falling
# together, so the delay moves far less with the input than the decision time does.
# The model places that crossing on the common fall and misses how much the leading
# output gains over it.
@pytest.mark.xfail(strict=True, reason="miss: the crossing delay's dependence on the input")
@pytest.mark.parametrize("corner", CORNERS)
def test_delay_follows_the_input_as_ngspice(points, corner):
    predicted = differences(points[corner]["model"], "delay")
    simulated = differences(points[corner]["ngspice"], "delay")
    for step in predicted:
        error = relative_error(predicted[step], simulated[step])
        assert abs(error) <= SLOPE_TOLERANCE, (
            f"{corner}: delay t({step}) is {predicted[step]:.1f} ps in the model and "
            f"{simulated[step]:.1f} ps in ngspice, {100 * error:+.0f}%")


# Time gain of I2's pMOS on A, at the committed I0 and at the first sizing's I0
# (3 / 0.15 um nMOS, 0.42 / 0.15 um pMOS), each with the rest of the committed sizing

FIRST_NMOS = {"w": 3.0, "l": 0.15, "nf": 1}
FIRST_PMOS = {"w": 0.42, "l": 0.15, "nf": 1}
I0_SIZES = {
    "committed": None,
    "first": {"nmos_clk": FIRST_NMOS, "nmos_in": FIRST_NMOS, "pmos_clk": FIRST_PMOS, "pmos_in": FIRST_PMOS},
}


def sized(i0):
    sizing = json.loads(json.dumps(SIZING))
    if i0 is not None:
        sizing["gates"]["I0"] = sizing["gates"]["I1"] = i0
    return sizing


def shifted_netlist(i0, shift):
    """The committed netlist with I0 and I1 resized and I2's pMOS on A weakened by shift
    (V): its gate sits shift above A, as a threshold of that much larger magnitude."""
    text = _edit(NETLIST.read_text(), r"^(xI2 A E C VDD VSS nand2_i23)$", rf"\1 shift={shift:g}")
    text = _edit_cell(text, "nand2_i23", r"^(\.subckt nand2_i23 a b y vdd vss)$",
                      r"\1 shift=0\nVshift gate_a a {shift}")
    text = _edit_cell(text, "nand2_i23", r"^XMP1 y a vdd vdd (sky130_fd_pr__pfet_01v8 .*)$",
                      r"XMP1 y gate_a vdd vdd \1")
    if i0 is not None:
        # MN1 and MP1 sit on pin a (CLK), MN2 and MP2 on pin b (the input)
        keys = {("N", "1"): "nmos_clk", ("N", "2"): "nmos_in", ("P", "1"): "pmos_clk", ("P", "2"): "pmos_in"}

        def resize(match):
            size = i0[keys[match.group(2), match.group(3)]]
            return f"{match.group(1)} L={size['l']:g} W={size['w']:g} nf={size['nf']}"

        text = _edit_cell(text, "nand2_i01", r"^(XM([NP])([12]) .* sky130_fd_pr__[np]fet_01v8) L=\S+ W=\S+ nf=\S+",
                          resize, count=4)
    return text


def _edit(text, pattern, replacement, count=1):
    text, found = re.subn(pattern, replacement, text, flags=re.M)
    assert found == count, f"{pattern} matched {found} lines, not {count}"
    return text


def _edit_cell(text, cell, pattern, replacement, count=1):
    """The same edit, made only between .subckt cell and its .ends."""
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start)
    return text[:start] + _edit(text[start:end], pattern, replacement, count) + text[end:]


def run_offset(folder, netlist):
    folder.mkdir()
    (folder / "comparator.spice").write_text(netlist)
    # the sign-off deck's search on ideal sources, and finer than sign-off's, since the
    # shift moves the offset by a few mV only
    clock = json.loads((ROOT / "designs/nand2_comparator/sizing.json").read_text())["clock"]
    bench = render_bench("offset", clock, topology=NAND2, netlist="comparator.spice")
    bench, steps = re.subn(r"^\.param nsteps=13$", ".param nsteps=18", bench, flags=re.M)
    assert steps == 1, "the offset bench's step count changed"
    (folder / "offset.spice").write_text(bench)
    return figures(ngspice(folder, "offset.spice"), ["offset_mV"])["offset_mV"]


@pytest.fixture(scope="module")
def gains(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gains")
    jobs = {(name, shift): (folder / f"{name}_{index}", shifted_netlist(i0, shift))
            for name, i0 in I0_SIZES.items() for index, shift in enumerate((0.0, THRESHOLD_SHIFT))}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        offsets = dict(zip(jobs, pool.map(lambda job: run_offset(*job), jobs.values())))
    found = {}
    for name, i0 in I0_SIZES.items():
        simulated = (offsets[name, THRESHOLD_SHIFT] - offsets[name, 0.0]) * 1e-3 / THRESHOLD_SHIFT
        predicted = model.time_gains(sized(i0), "tt", 27, 1.8, VCM, CLOAD)["I2.p_a"]
        found[name] = {"ngspice": simulated, "model": predicted}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    (REPORT.parent / "gains.json").write_text(json.dumps(found, indent=2) + "\n")
    return found


@pytest.mark.parametrize("size", I0_SIZES)
def test_time_gain_of_i2_pmos(gains, size):
    predicted, simulated = gains[size]["model"], gains[size]["ngspice"]
    assert simulated > 0.05, f"the shift moved the offset by only {simulated:.3f} of itself"
    error = relative_error(predicted, simulated)
    assert abs(error) <= GAIN_TOLERANCE, (
        f"I0 {size}: time gain of I2's pMOS is {predicted:.3f} in the model and "
        f"{simulated:.3f} in ngspice, {100 * error:+.0f}%")


def test_shifted_netlist_edits_only_what_it_names():
    text = shifted_netlist(I0_SIZES["first"], THRESHOLD_SHIFT)
    assert "xI2 A E C VDD VSS nand2_i23 shift=0.02" in text
    assert "xI3 B F D VDD VSS nand2_i23\n" in text
    assert text.count("W=3 nf=1") == 2 and text.count("L=0.15 W=0.42 nf=1") == 2
    assert "W=8 nf=4" not in text


# Energy against the transient bench, and the kickback steps against a floating column
# node, both at tt on the schematic

ENERGY_TOLERANCE = 0.25
KICKBACK_TOLERANCE = 0.30
CLOCK_TOLERANCE = 0.30
DISCHARGE_TOLERANCE = 0.30
# the vcm_range row's low end at a cold 1.62 V corner, where the discharge of A is slowest
LOW_CORNER = ("tt", -40, 1.62)
LOW_VCM = 0.7


@pytest.fixture(scope="module")
def side_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("side")

    def transient():
        path = folder / "transient"
        path.mkdir()
        bench = (ROOT / "benches/nand2_comparator/transient.spice").read_text()
        bench, count = re.subn(r"^\.include \.\./.*$", f".include {NETLIST}", bench, flags=re.M)
        assert count == 1, "the transient bench's include changed"
        (path / "transient.spice").write_text(bench)
        return figures(ngspice(path, "transient.spice"), ["energy_fJ", "qclock_pos", "qclockn_pos"])

    def kick():
        path = folder / "kickback"
        path.mkdir()
        shutil.copy(NETLIST, path / "comparator.spice")
        shutil.copy(ROOT / "tests/cases/kickback_floating.spice", path)
        return figures(ngspice(path, "kickback_floating.spice"), ["rising_mV", "falling_mV"])

    def low():
        path = folder / "low"
        path.mkdir()
        shutil.copy(NETLIST, path / "comparator.spice")
        process, temp, vdd = LOW_CORNER
        threshold = model.timing(SIZING, process, temp, vdd, LOW_VCM, 1e-3, CLOAD)["V_M2"]
        deck = (ROOT / "tests/cases/low_common_mode.spice").read_text()
        for word, value in (("PROCESS", process), ("TEMP", f"{temp:g}"), ("VDD", f"{vdd:g}"),
                            ("THRESHOLD", f"{threshold:.4f}")):
            deck, count = re.subn(rf"\b{word}\b", value, deck)
            assert count == 1, f"the low common mode deck no longer has one {word}"
        (path / "low_common_mode.spice").write_text(deck)
        return figures(ngspice(path, "low_common_mode.spice"), ["ta_ps"])

    with ThreadPoolExecutor(max_workers=3) as pool:
        energy, steps, discharge = pool.submit(transient), pool.submit(kick), pool.submit(low)
        found = {**energy.result(), **steps.result(), **discharge.result()}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    (REPORT.parent / "side.json").write_text(json.dumps(found, indent=2) + "\n")
    return found


def test_energy_within_a_quarter(side_runs):
    on_time = (SIZING["clock"]["evaluate_ns"] + SIZING["clock"]["overlap_ns"]) * 1e-9
    predicted = model.energy(SIZING, "tt", 27, 1.8, VCM, CLOAD, on_time) / 1e-15
    simulated = side_runs["energy_fJ"]
    error = relative_error(predicted, simulated)
    assert abs(error) <= ENERGY_TOLERANCE, (
        f"energy is {predicted:.1f} fJ in the model and {simulated:.1f} fJ in ngspice, {100 * error:+.0f}%")


@pytest.mark.parametrize("pin", ["CLK", "CLKN"])
def test_clock_charge_within_30_percent(side_runs, pin):
    predicted = model.clock_charges(SIZING, "tt", 27, 1.8, CLOAD)[pin] / 1e-15
    simulated = side_runs[{"CLK": "qclock_pos", "CLKN": "qclockn_pos"}[pin]] / 1e-15
    error = relative_error(predicted, simulated)
    assert abs(error) <= CLOCK_TOLERANCE, (
        f"{pin} takes {predicted:.1f} fC a cycle in the model and {simulated:.1f} fC in ngspice, "
        f"{100 * error:+.0f}%")


# At LAPSE's sizing with the input gates sized apart the model does not bring A to I2's
# threshold at Vcm 0.7 V, tt, -40 C, 1.62 V within its 2 ns, where ngspice takes 1268 ps. At the
# sizing before the input gates were sized apart the model found no crossing within its
# 2 ns and ngspice gave 2555 ps; a trial solve of this change gave 1035 ps in ngspice and
# was within 30% in the model.
@pytest.mark.xfail(strict=True, reason="miss: the discharge of A at Vcm 0.7 V at LAPSE's sizing")
def test_discharge_of_a_at_low_common_mode_within_30_percent(side_runs):
    process, temp, vdd = LOW_CORNER
    predicted = model.timing(SIZING, process, temp, vdd, LOW_VCM, 1e-3, CLOAD)["t_A"] / 1e-12
    simulated = side_runs["ta_ps"]
    error = relative_error(predicted, simulated)
    assert abs(error) <= DISCHARGE_TOLERANCE, (
        f"A reaches I2's threshold {predicted:.0f} ps after CLK in the model and {simulated:.0f} ps "
        f"in ngspice at Vcm {LOW_VCM:g} V, {process}, {temp:g} C, {vdd:g} V, {100 * error:+.0f}%")


# At LAPSE's sizing the rising step is 9.7 mV in the model against 7.1 mV in ngspice
# (+35%). The model shares A's charge with the node under the clock device at once, while
# the clock device passes it over the CLK edge and the input device is already drawing it
# off. The falling step is within 30%.
@pytest.mark.parametrize("edge", [
    pytest.param("rising", marks=pytest.mark.xfail(
        strict=True, reason="miss: the kickback step at the rising CLK edge at LAPSE's sizing")),
    "falling",
])
def test_kickback_step_at_each_clock_edge(side_runs, edge):
    steps = dict(zip(("rising", "falling"), model.kickback_steps(SIZING, "tt", 27, 1.8, VCM, 200e-15)))
    predicted, simulated = steps[edge] / 1e-3, side_runs[f"{edge}_mV"]
    error = relative_error(predicted, simulated)
    assert abs(error) <= KICKBACK_TOLERANCE, (
        f"column step at CLK {edge} is {predicted:.1f} mV in the model and {simulated:.1f} mV "
        f"in ngspice, {100 * error:+.0f}%")
