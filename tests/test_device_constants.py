"""The committed device constants, their loader and interpolation, and their generator."""
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lapse.kit.characterise import (CharacteriseError, FIT_ERROR_KEYS, LENGTHS_UM, PROCESSES,
                                    QUANTITIES, TABLE, TEMPERATURES_C, device_constants,
                                    fit_alpha_power, fit_shift, largest_error, law,
                                    load_device_constants)

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("nmos", "pmos")


@pytest.fixture(scope="module")
def table():
    return load_device_constants()


def row(table, kind, process, temp_c, l_um):
    return table["devices"][kind][process][str(temp_c)][str(float(l_um))]


def current_per_square(constants, drive=1.8):
    return float(law(drive, constants))


def run_generator(output, processes=("tt",), path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "lapse.kit.characterise", str(output),
                           "--processes", *processes], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=300)


# Committed table

def test_origin_comes_first(table):
    assert list(table)[0] == "origin"
    assert "lapse/kit/characterise.py" in table["origin"]
    assert "python -m lapse.kit.characterise" in table["origin"]


def test_table_is_complete_and_positive(table):
    assert table["processes"] == list(PROCESSES)
    assert table["temperatures_c"] == list(TEMPERATURES_C)
    assert table["lengths_um"] == list(LENGTHS_UM)
    for kind in KINDS:
        for process in PROCESSES:
            for temp_c in TEMPERATURES_C:
                for l_um in LENGTHS_UM:
                    constants = row(table, kind, process, temp_c, l_um)
                    assert set(constants) == set(QUANTITIES)
                    for quantity in QUANTITIES:
                        if quantity == "fit_error":
                            errors = constants[quantity]
                            assert set(errors) == set(FIT_ERROR_KEYS)
                            assert all(math.isfinite(value) and value >= -1 for value in errors.values())
                            assert errors["max"] >= 0
                        else:
                            value = constants[quantity]
                            assert math.isfinite(value) and value > 0, (kind, process, temp_c, l_um, quantity)


def test_ss_nmos_is_weaker_than_ff(table):
    ss, ff = row(table, "nmos", "ss", 27, 0.15), row(table, "nmos", "ff", 27, 0.15)
    assert ss["k"] < ff["k"]
    assert current_per_square(ss) < current_per_square(row(table, "nmos", "tt", 27, 0.15)) < current_per_square(ff)


@pytest.mark.parametrize("temp_c", TEMPERATURES_C)
@pytest.mark.parametrize("l_um", LENGTHS_UM)
def test_fs_and_sf_move_the_two_kinds_apart(table, temp_c, l_um):
    # In this kit fs makes the nMOS slow and the pMOS fast, and sf the reverse.
    drive = {(kind, process): current_per_square(row(table, kind, process, temp_c, l_um))
             for kind in KINDS for process in ("tt", "fs", "sf")}
    assert drive["nmos", "fs"] < drive["nmos", "tt"] < drive["nmos", "sf"]
    assert drive["pmos", "sf"] < drive["pmos", "tt"] < drive["pmos", "fs"]


@pytest.mark.parametrize("kind", KINDS)
def test_longer_device_carries_less_per_width(table, kind):
    for process in PROCESSES:
        for temp_c in TEMPERATURES_C:
            per_width = [current_per_square(row(table, kind, process, temp_c, l_um)) / l_um
                         for l_um in LENGTHS_UM]
            ron = [row(table, kind, process, temp_c, l_um)["ron_ohm_um"] for l_um in LENGTHS_UM]
            assert all(a > b for a, b in zip(per_width, per_width[1:])), (process, temp_c)
            assert all(a < b for a, b in zip(ron, ron[1:])), (process, temp_c)


def test_nmos_per_square_current_rises_with_length(table):
    # Velocity saturation: per square, the short nMOS conducts less than the long one.
    short, long = row(table, "nmos", "tt", 27, 0.15), row(table, "nmos", "tt", 27, 4.0)
    assert current_per_square(short) < current_per_square(long)


def test_minimum_length_nmos_has_the_higher_threshold(table):
    assert row(table, "nmos", "tt", 27, 0.15)["vt_cc"] > row(table, "nmos", "tt", 27, 0.5)["vt_cc"]


@pytest.mark.parametrize("kind", KINDS)
def test_gate_capacitance_grows_with_length(table, kind):
    for process in PROCESSES:
        for temp_c in TEMPERATURES_C:
            for quantity in ("cg_on_f_per_um", "cg_sat_f_per_um"):
                values = [row(table, kind, process, temp_c, l_um)[quantity] for l_um in LENGTHS_UM]
                assert all(a < b for a, b in zip(values, values[1:])), (process, temp_c, quantity)


# Loader

def write_table(tmp_path, change):
    data = json.loads(TABLE.read_text())
    change(data)
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    return path


def test_loader_reads_a_copy(tmp_path):
    path = write_table(tmp_path, lambda data: None)
    assert load_device_constants(path)["processes"] == list(PROCESSES)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(ValueError, match="absent.json is missing"):
        load_device_constants(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TABLE.read_text()[:5000])
    with pytest.raises(ValueError, match="garbled.json is not valid JSON"):
        load_device_constants(path)


@pytest.mark.parametrize("remove, key", [
    (lambda data: data.pop("lengths_um"), "lengths_um"),
    (lambda data: data["devices"].pop("pmos"), "pmos"),
    (lambda data: data["devices"]["nmos"]["fs"].pop("125"), "125"),
    (lambda data: data["devices"]["pmos"]["ff"]["-40"].pop("4.0"), "4.0"),
    (lambda data: data["devices"]["pmos"]["sf"]["27"]["0.15"].pop("cgdo_f_per_um"), "cgdo_f_per_um"),
    (lambda data: data["devices"]["nmos"]["ss"]["27"]["0.5"]["fit_error"].pop("0.9"), "0.9"),
])
def test_missing_key_fails(tmp_path, remove, key):
    path = write_table(tmp_path, remove)
    with pytest.raises(ValueError, match=f"devices.json: key '{key}' is missing"):
        load_device_constants(path)


def test_value_that_is_not_a_number_fails(tmp_path):
    path = write_table(tmp_path, lambda data: data["devices"]["nmos"]["tt"]["27"]["1.0"].update(k="fast"))
    with pytest.raises(ValueError, match="devices.json: k is not a finite number"):
        load_device_constants(path)


# Interpolation

def test_tabulated_length_is_returned_as_is(table):
    assert device_constants("pmos", "ss", 125, 0.35, table) == row(table, "pmos", "ss", 125, 0.35)


def test_integer_temperature_and_float_agree(table):
    assert device_constants("nmos", "tt", 27.0, 0.5, table) == device_constants("nmos", "tt", 27, 0.5, table)


@pytest.mark.parametrize("kind, quantity, lower, upper", [
    ("nmos", "cg_on_f_per_um", 0.75, 1.0),
    ("nmos", "vt", 0.25, 0.35),
    ("pmos", "vt", 0.25, 0.35),
])
def test_midpoint_lies_between_neighbours(table, kind, quantity, lower, upper):
    # Over 0.25 to 0.35 um the nMOS threshold falls with L and the pMOS one rises, so
    # the interpolation is checked in both directions.
    middle = device_constants(kind, "tt", 27, (lower + upper) / 2, table)[quantity]
    first, second = row(table, kind, "tt", 27, lower)[quantity], row(table, kind, "tt", 27, upper)[quantity]
    assert middle == pytest.approx((first + second) / 2)
    assert min(first, second) < middle < max(first, second)


def test_fit_error_is_interpolated_too(table):
    middle = device_constants("nmos", "ff", -40, 3.0, table)["fit_error"]["1.8"]
    assert middle == pytest.approx((row(table, "nmos", "ff", -40, 2.0)["fit_error"]["1.8"]
                                    + row(table, "nmos", "ff", -40, 4.0)["fit_error"]["1.8"]) / 2)


@pytest.mark.parametrize("l_um", [0.15, 4.0])
def test_length_at_each_limit_is_accepted(table, l_um):
    assert device_constants("nmos", "tt", 27, l_um, table) == row(table, "nmos", "tt", 27, l_um)


@pytest.mark.parametrize("l_um", [0.1499, 4.0001])
def test_length_just_past_each_limit_fails(table, l_um):
    with pytest.raises(ValueError, match="outside the tabulated 0.15 to 4 um"):
        device_constants("nmos", "tt", 27, l_um, table)


@pytest.mark.parametrize("arguments, message", [
    (("nokind", "tt", 27), "unknown device kind 'nokind'"),
    (("nmos", "nokit", 27), "unknown process 'nokit'"),
    (("pmos", "xx", 27), "unknown process 'xx'"),
    (("nmos", "tt", 26.9), "temperature 26.9 C is not tabulated"),
    (("pmos", "ff", 0), "temperature 0 C is not tabulated"),
])
def test_unknown_kind_process_or_temperature_fails(table, arguments, message):
    with pytest.raises(ValueError, match=message):
        device_constants(*arguments, 0.5, table)


def test_process_missing_from_a_partial_table_fails(table):
    partial = dict(table, processes=["tt"])
    with pytest.raises(ValueError, match="unknown process 'ss'"):
        device_constants("nmos", "ss", 27, 0.5, partial)


# Fit

SYNTHETIC = {"vt": 0.55, "k": 80e-6, "alpha": 1.4, "smooth_v": 0.06}
VGS = np.round(np.arange(199) * 0.01, 2)


def test_fit_recovers_an_exact_smooth_law():
    fit = fit_alpha_power(VGS, law(VGS, SYNTHETIC), "synthetic")
    assert fit["vt"] == pytest.approx(0.55, abs=2e-3)
    assert fit["k"] == pytest.approx(80e-6, rel=1e-2)
    assert fit["alpha"] == pytest.approx(1.4, rel=1e-2)
    assert fit["smooth_v"] == pytest.approx(0.06, rel=2e-2)
    assert fit["fit_error"]["max"] < 1e-2


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_shift_of_a_second_sweep_is_recovered_either_way(shift):
    assert fit_shift(VGS, law(VGS, SYNTHETIC, shift), SYNTHETIC | {"vt_cc": 0.5}, "synthetic") == \
        pytest.approx(shift, abs=1e-4)


def test_shift_past_the_search_range_fails():
    with pytest.raises(CharacteriseError, match="no threshold shift fits"):
        fit_shift(VGS, law(VGS, SYNTHETIC, 0.5), SYNTHETIC | {"vt_cc": 0.5}, "synthetic")


def test_fit_without_an_optimum_fails():
    # A pure exponential is fitted best by a threshold far above the sweep.
    with pytest.raises(CharacteriseError, match="no optimum inside its search range"):
        fit_alpha_power(VGS, 1e-9 * np.exp(VGS / 0.1), "synthetic")


def test_current_just_under_the_threshold_current_fails():
    vgs = np.round(np.arange(199) * 0.01, 2)
    with pytest.raises(CharacteriseError, match="does not cross 100 nA per square"):
        fit_alpha_power(vgs, np.full(vgs.shape, 99.9e-9), "synthetic")


@pytest.mark.parametrize("errors", [[0.1, -0.3, 0.2], [-0.1, 0.3, -0.2]])
def test_largest_error_takes_either_sign(errors):
    assert largest_error(np.array(errors)) == pytest.approx(0.3)


# Generator failures, with a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import re, sys
from pathlib import Path

mode = {mode!r}
if mode == "fail":
    print("Error: no such model", file=sys.stderr)
    sys.exit(1)
deck = Path(sys.argv[-1]).read_text()
for match in re.finditer(r"^wrdata (\\S+) (.*)$", deck, re.M):
    path, vectors = Path(match.group(1)), match.group(2).split()
    if mode == "silent":
        continue
    if path.name.startswith("gate"):
        scale, points = "v-sweep", [index * 0.01 for index in range(199)]
    elif path.name.startswith("drain"):
        scale, points = "v-sweep", [index * 0.05 for index in range(37)]
    else:
        scale, points = "time", [index * 1e-11 for index in range(131)]
    if mode == "short":
        vectors = vectors[1:]
    rows = [" ".join([repr(point)] + ["1e-4"] * len(vectors)) for point in points]
    if mode == "garbled":
        rows[3] = rows[3].replace("1e-4", "1.0e-4x", 1)
    path.write_text("\\n".join([" ".join([scale] + vectors)] + rows) + "\\n")
print("characterise finished")
"""


@pytest.mark.parametrize("mode, message", [
    ("fail", "ngspice run of tt failed"),
    ("silent", "gate_m40.txt was not written by ngspice"),
    ("garbled", "unparsed line"),
    ("short", "vector i(vn_dc_d0) is missing"),
])
def test_failed_run_writes_nothing(tmp_path, mode, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    fake.chmod(0o755)
    output = tmp_path / "devices.json"
    result = run_generator(output, path=f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_ngspice_fails(tmp_path):
    output = tmp_path / "devices.json"
    result = run_generator(output, path=str(tmp_path))
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr
    assert not output.exists()


# Against ngspice

def test_generator_reproduces_the_committed_tt_entries(tmp_path, table):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    output = tmp_path / "tt.json"
    result = run_generator(output)
    assert result.returncode == 0, result.stderr
    fresh = load_device_constants(output)
    assert fresh["processes"] == ["tt"]
    for kind in KINDS:
        for temp_c in TEMPERATURES_C:
            for l_um in LENGTHS_UM:
                new, old = row(fresh, kind, "tt", temp_c, l_um), row(table, kind, "tt", temp_c, l_um)
                for quantity in QUANTITIES:
                    if quantity == "fit_error":
                        for key in FIT_ERROR_KEYS:
                            assert new[quantity][key] == pytest.approx(old[quantity][key], rel=5e-3, abs=1e-3)
                    else:
                        assert new[quantity] == pytest.approx(old[quantity], rel=5e-3), (kind, temp_c, l_um, quantity)


OP_DECK = """W 1 um, L 0.15 um devices at |Vgs| = |Vds| = 1.8 V, tt, 27 C

.lib {library} tt

vsupply vdd 0 1.8
vgate_n gate_n 0 1.8
vgate_p gate_p 0 0
vn_plain vdd n_plain 0
xn_plain n_plain gate_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
vn_drawn vdd n_drawn 0
xn_drawn n_drawn gate_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vp_plain p_plain 0 0
xp_plain p_plain gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
vp_drawn p_drawn 0 0
xp_drawn p_drawn gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let n_plain = i(vn_plain)
let n_drawn = i(vn_drawn)
let p_plain = i(vp_plain)
let p_drawn = i(vp_drawn)
echo "result $&n_plain $&n_drawn $&p_plain $&p_drawn"
quit
.endc
.end
"""


def test_fit_matches_an_operating_point_at_one_micron(tmp_path, table):
    # The W = 2 um fit, scaled to W = 1 um, against the simulated device with the kit's
    # default diffusion and with the one the netlists draw.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / "op.spice").write_text(OP_DECK.format(library=library))
    result = subprocess.run(["ngspice", "-b", "op.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith("result ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout + result.stderr
    n_plain, n_drawn, p_plain, p_drawn = (abs(float(value)) for value in lines[0].split()[1:])
    assert n_plain == pytest.approx(475.5e-6, rel=2e-3)
    for kind, simulated in (("nmos", n_plain), ("nmos", n_drawn), ("pmos", p_plain), ("pmos", p_drawn)):
        fitted = current_per_square(row(table, kind, "tt", 27, 0.15)) * 1.0 / 0.15
        assert fitted == pytest.approx(simulated, rel=0.10), kind
