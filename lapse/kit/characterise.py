"""Device constants of the SKY130 1.8 V transistors for the equation model, from ngspice."""
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lapse.kit.sky130 import DEVICES, MODEL_LIBRARY

TABLE = Path(__file__).with_name("sky130_devices.json")
COMMAND = "python -m lapse.kit.characterise lapse/kit/sky130_devices.json"

KINDS = ("nmos", "pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (-40, 27, 125)
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0)
WIDTH_UM = 2.0
DIFFUSION_UM = 0.29

# Bias points (V)
VDD = 1.8
VGS_STOP = 1.98
VGS_STEP = 0.01
VDS_STEP = 0.05
VDS_LINEAR = 0.05
VDS_HALF = 0.9
VSB_BODY = 0.5

# Fit window and checks
CC_CURRENT_PER_SQUARE = 100e-9
FIT_BELOW_VT_CC_V = 0.15
SMOOTH_GRID_V = np.linspace(0.01, 0.2, 39)
ERROR_POINTS_V = (0.7, 0.9, 1.1, 1.8)

# Ramps
RAMP_DELAY_S = 0.1e-9
RAMP_S = 1e-9
TRAN_STOP_S = 1.3e-9
TRAN_STEP_S = 2e-12

RAMP_SENSES = (("on", "g"), ("sat", "g"), ("off", "d"), ("off", "g"))

QUANTITIES = ("vt", "k", "alpha", "smooth_v", "dibl", "body", "vt_cc", "fit_error", "ron_ohm_um", "vdsat", "lambda",
              "cg_on_f_per_um", "cg_sat_f_per_um", "cd_off_f_per_um", "cgdo_f_per_um")
FIT_ERROR_KEYS = ("max",) + tuple(f"{v:g}" for v in ERROR_POINTS_V)
SIGNIFICANT = 5
RUN_TIMEOUT_S = 600
PARALLEL_RUNS = 5

NOTES = {
    "devices": "sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, W = 2 um, nf = 1, "
               "ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nrd = nrs = 0.29 / W, as xschem writes "
               "them. pMOS biases and currents are given as magnitudes (Vsg, Vsd).",
    "vt, k, alpha, smooth_v": "Alpha-power law carried smoothly into weak inversion, "
                              "I = k (W/L) F^alpha with F = smooth_v ln(1 + exp((Vgs - vt) / smooth_v)), "
                              "at Vds = 1.8 V, fitted by least squares of log current from "
                              "Vgs = vt_cc - 0.15 V to 1.98 V. k is in A per square (current per W/L "
                              "at F = 1 V), vt and smooth_v in V.",
    "dibl": "Threshold rise per volt of Vds below 1.8 V (V/V): the shift of vt that fits the same "
            "law to a second Vgs sweep at Vds = 0.9 V.",
    "body": "Threshold rise per volt of source above bulk (V/V), from a third Vgs sweep at "
            "Vds = 1.8 V with the bulk 0.5 V below the source, fitted as dibl is.",
    "vt_cc": "Constant-current threshold (V), where I = 100 nA W/L at Vds = 1.8 V, "
             "interpolated in log current on the 10 mV sweep.",
    "fit_error": "Relative error of the fit against the sweep, fit / simulated - 1: 'max' is the "
                 "largest magnitude over the fitted points, the others are signed at that Vgs (V), "
                 "with a fit of zero current below vt.",
    "ron_ohm_um": "Vds / I times W at Vgs = 1.8 V, Vds = 50 mV (ohm um).",
    "vdsat": "2 Vds I(Vgs = Vds = 1.8 V) / I(Vgs = 1.8 V, Vds = 50 mV) with Vds = 50 mV, "
             "the square-law saturation voltage (V).",
    "lambda": "Output conductance (1/V) at Vgs = 1.8 V from I = I0 (1 + lambda Vds) through the "
              "currents at Vds = 0.9 and 1.8 V.",
    "cg_on_f_per_um": "Gate charge over a 1 ns ramp of Vgs from 0 to 1.8 V with drain and source "
                      "at 0 V, divided by 1.8 V and W (F/um).",
    "cg_sat_f_per_um": "As cg_on_f_per_um with Vds = 1.8 V, so the device ends in saturation.",
    "cd_off_f_per_um": "Drain charge over a 1 ns ramp of Vds from 0 to 1.8 V with gate and source "
                       "at 0 V, divided by 1.8 V and W (F/um): junction plus gate-drain overlap.",
    "cgdo_f_per_um": "Gate-drain overlap from the same drain ramp, taken in place of the op "
                     "point's cgdo: the charge drawn through the gate, held at 0 V, divided by "
                     "1.8 V and W (F/um). It is the whole large-signal gate-drain coupling of the "
                     "off device. At tt, 27 C and L = 0.15 um it is within 1% of the cgdo that "
                     "ngspice shows at Vds = 0.9 V, and at L = 4 um the nMOS value is 7% above it.",
}


class CharacteriseError(Exception):
    pass


def length_key(l_um):
    return str(float(l_um))


def temperature_key(temp_c):
    return str(int(temp_c))


def rounded(value):
    return float(f"{value:.{SIGNIFICANT}g}")


# Netlist

def instance(name, drain, gate, source, kind, l_um, bulk=None):
    w = WIDTH_UM
    area = f"{w * DIFFUSION_UM:.6g}"
    perimeter = f"{2 * (w + DIFFUSION_UM):.6g}"
    squares = f"{DIFFUSION_UM / w:.6g}"
    return (f"{name} {drain} {gate} {source} {bulk or source} {DEVICES[kind]['model']} L={l_um:g} W={w:g} "
            f"nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} nrd={squares} nrs={squares} "
            f"sa=0 sb=0 sd=0 mult=1 m=1")


def sense_names(kind, group, terminal):
    return [f"v{kind[0]}_{group}_{terminal}{index}" for index in range(len(LENGTHS_UM))]


def device_lines(kind):
    # The pMOS sees the same drives mirrored about VDD by unity-gain E sources, so every
    # bias below is a magnitude for both kinds.
    suffix = "" if kind == "nmos" else "_p"
    rail, far = ("0", "vdd") if kind == "nmos" else ("vdd", "0")
    gate, drain = f"gate{suffix}", f"drain{suffix}"
    ramp_gate, ramp_drain = f"ramp_gate{suffix}", f"ramp_drain{suffix}"
    letter = kind[0]
    lines = [f"* {kind}"]
    for index, l_um in enumerate(LENGTHS_UM):
        net = f"{letter}{index}"
        lines += [
            f"v{letter}_dc_d{index} {drain} {net}_dc_d 0",
            instance(f"x{letter}_dc{index}", f"{net}_dc_d", gate, rail, kind, l_um, f"bulk{suffix}"),
            f"v{letter}_on_g{index} {ramp_gate} {net}_on_g 0",
            instance(f"x{letter}_on{index}", rail, f"{net}_on_g", rail, kind, l_um),
            f"v{letter}_sat_g{index} {ramp_gate} {net}_sat_g 0",
            instance(f"x{letter}_sat{index}", far, f"{net}_sat_g", rail, kind, l_um),
            f"v{letter}_off_d{index} {ramp_drain} {net}_off_d 0",
            f"v{letter}_off_g{index} {rail} {net}_off_g 0",
            instance(f"x{letter}_off{index}", f"{net}_off_d", f"{net}_off_g", rail, kind, l_um),
        ]
    return lines


def currents(names):
    return " ".join(f"i({name})" for name in names)


def deck(process, folder):
    library = Path(os.environ["PDK_ROOT"]) / MODEL_LIBRARY
    ramp = (f"pwl(0 0 {RAMP_DELAY_S:g} 0 {RAMP_DELAY_S + RAMP_S:g} {VDD:g})")
    lines = [
        f"Single-device characterisation of nfet_01v8 and pfet_01v8, W {WIDTH_UM:g} um, {process}",
        "",
        f".lib {library} {process}",
        "",
        "* drives",
        f"vsupply vdd 0 {VDD:g}",
        f"vgate gate 0 {VDD:g}",
        f"vdrain drain 0 {VDD:g}",
        f"vramp_gate ramp_gate 0 {ramp}",
        f"vramp_drain ramp_drain 0 {ramp}",
        "egate_p vdd gate_p gate 0 1",
        "edrain_p vdd drain_p drain 0 1",
        "vbulk bulk 0 0",
        "ebulk_p bulk_p vdd 0 bulk 1",
        "eramp_gate_p vdd ramp_gate_p ramp_gate 0 1",
        "eramp_drain_p vdd ramp_drain_p ramp_drain 0 1",
        "",
        "* devices, each behind its own 0 V sense sources",
    ]
    for kind in KINDS:
        lines += device_lines(kind)
    dc_vectors = currents(sense_names("nmos", "dc", "d") + sense_names("pmos", "dc", "d"))
    ramp_vectors = currents(sum((sense_names(kind, group, terminal) for kind in KINDS
                                 for group, terminal in RAMP_SENSES), []))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temp_c in TEMPERATURES_C:
        tag = result_tag(temp_c)
        lines += [
            "",
            f"* {temp_c} C",
            f"option temp={temp_c}",
            f"dc vgate 0 {VGS_STOP:g} {VGS_STEP:g}",
            f"wrdata {folder}/gate_{tag}.txt {dc_vectors}",
            f"alter vdrain dc={VDS_HALF:g}",
            f"dc vgate 0 {VGS_STOP:g} {VGS_STEP:g}",
            f"wrdata {folder}/half_{tag}.txt {dc_vectors}",
            f"alter vdrain dc={VDD:g}",
            f"alter vbulk dc={-VSB_BODY:g}",
            f"dc vgate 0 {VGS_STOP:g} {VGS_STEP:g}",
            f"wrdata {folder}/body_{tag}.txt {dc_vectors}",
            "alter vbulk dc=0",
            f"dc vdrain 0 {VDD:g} {VDS_STEP:g}",
            f"wrdata {folder}/drain_{tag}.txt {dc_vectors}",
            f"tran {TRAN_STEP_S:g} {TRAN_STOP_S:g}",
            f"wrdata {folder}/ramp_{tag}.txt {ramp_vectors}",
            "destroy all",
        ]
    lines += ["", "echo characterise finished", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def result_tag(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"p{temp_c}"


# ngspice run

def run_process(process):
    with tempfile.TemporaryDirectory(prefix=f"characterise_{process}_") as folder:
        path = Path(folder)
        (path / "characterise.spice").write_text(deck(process, folder))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "characterise.spice"], cwd=folder,
                                    capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
                                    env=environment)
        except subprocess.TimeoutExpired:
            raise CharacteriseError(f"ngspice run of {process} hung for {RUN_TIMEOUT_S} s")
        log = result.stdout + result.stderr
        if result.returncode != 0 or "characterise finished" not in result.stdout:
            tail = "\n".join(log.strip().splitlines()[-15:])
            raise CharacteriseError(
                f"ngspice run of {process} failed (exit {result.returncode}):\n{tail}")
        tables = {}
        for temp_c in TEMPERATURES_C:
            tag = result_tag(temp_c)
            for name in ("gate", "half", "body", "drain", "ramp"):
                tables[name, temp_c] = read_table(path / f"{name}_{tag}.txt", process)
        return tables


def read_table(path, process):
    where = f"{process}: {path.name}"
    if not path.is_file():
        raise CharacteriseError(f"{where} was not written by ngspice")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CharacteriseError(f"{where} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CharacteriseError(f"{where}: unparsed line ({error})")
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise CharacteriseError(f"{where}: rows do not match the {len(names)} columns")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name, where):
    key = f"i({name})"
    if key not in table:
        raise CharacteriseError(f"{where}: vector {key} is missing")
    return table[key]


# Extraction

def point_index(axis, value, where):
    index = int(np.argmin(np.abs(axis - value)))
    if abs(axis[index] - value) > 1e-6:
        raise CharacteriseError(f"{where}: the sweep has no point at {value:g} V")
    return index


def constant_current_threshold(vgs, per_square, where):
    above = np.nonzero(per_square >= CC_CURRENT_PER_SQUARE)[0]
    if len(above) == 0 or above[0] == 0:
        raise CharacteriseError(f"{where}: the current does not cross 100 nA per square")
    upper = above[0]
    lower = upper - 1
    logs = np.log(per_square[[lower, upper]])
    if not np.all(np.isfinite(logs)) or logs[1] <= logs[0]:
        raise CharacteriseError(f"{where}: no log interpolation at the 100 nA crossing")
    fraction = (math.log(CC_CURRENT_PER_SQUARE) - logs[0]) / (logs[1] - logs[0])
    return vgs[lower] + fraction * (vgs[upper] - vgs[lower])


def smooth_drive(vgs, vt, smooth_v):
    """smooth_v ln(1 + exp((vgs - vt) / smooth_v)), without overflow."""
    x = (np.asarray(vgs, dtype=float) - vt) / smooth_v
    return smooth_v * np.logaddexp(0.0, x)


def law(vgs, constants, shift=0.0):
    drive = smooth_drive(vgs, constants["vt"] + shift, constants["smooth_v"])
    return constants["k"] * drive ** constants["alpha"]


def log_fit(vgs, log_current, vt, smooth_v):
    x = np.log(smooth_drive(vgs, vt, smooth_v))
    basis = np.column_stack([np.ones_like(x), x])
    coefficients = np.linalg.lstsq(basis, log_current, rcond=None)[0]
    residual = log_current - basis @ coefficients
    return float(residual @ residual), coefficients


def _golden(cost, low, high, steps=60):
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def fit_alpha_power(vgs, per_square, where):
    vt_cc = constant_current_threshold(vgs, per_square, where)
    start = vt_cc - FIT_BELOW_VT_CC_V
    chosen = (vgs >= start - 1e-9) & (per_square > 0)
    v, log_current = vgs[chosen], np.log(per_square[chosen])
    if len(v) < 10 or not np.all(np.isfinite(log_current)):
        raise CharacteriseError(f"{where}: too few usable points to fit from {start:.3f} V")

    # coarse grid over threshold and smoothing, then golden sections on each in turn
    thresholds = np.linspace(vt_cc - 0.4, vt_cc + 0.6, 201)
    costs = np.array([[log_fit(v, log_current, vt, sv)[0] for vt in thresholds] for sv in SMOOTH_GRID_V])
    row_best, column_best = np.unravel_index(int(np.argmin(costs)), costs.shape)
    if column_best in (0, len(thresholds) - 1) or row_best in (0, len(SMOOTH_GRID_V) - 1):
        raise CharacteriseError(f"{where}: the fit has no optimum inside its search range")
    vt, smooth_v = thresholds[column_best], SMOOTH_GRID_V[row_best]
    for _ in range(3):
        vt = _golden(lambda x: log_fit(v, log_current, x, smooth_v)[0],
                     thresholds[column_best - 1], thresholds[column_best + 1])
        smooth_v = _golden(lambda x: log_fit(v, log_current, vt, x)[0],
                           SMOOTH_GRID_V[row_best - 1], SMOOTH_GRID_V[row_best + 1])
    coefficients = log_fit(v, log_current, vt, smooth_v)[1]
    k, alpha = math.exp(coefficients[0]), float(coefficients[1])
    if not (math.isfinite(k) and math.isfinite(alpha) and alpha > 0 and k > 0):
        raise CharacteriseError(f"{where}: the fit is undefined (k {k}, alpha {alpha})")
    constants = {"vt": vt, "k": k, "alpha": alpha, "smooth_v": smooth_v}

    fit_error = {"max": largest_error(law(v, constants) / per_square[chosen] - 1)}
    for point in ERROR_POINTS_V:
        index = point_index(vgs, point, where)
        fit_error[f"{point:g}"] = float(law(vgs[index], constants) / per_square[index] - 1)
    return {**constants, "vt_cc": vt_cc, "fit_error": fit_error}


def fit_shift(vgs, per_square, constants, where):
    """Threshold shift (V) that fits the law to a second sweep, at a lower drain voltage
    or with the source above the bulk."""
    chosen = (vgs >= constants["vt_cc"] - FIT_BELOW_VT_CC_V) & (per_square > 0)
    v, log_current = vgs[chosen], np.log(per_square[chosen])
    if len(v) < 10:
        raise CharacteriseError(f"{where}: too few usable points in the second sweep")

    def cost(shift):
        residual = log_current - np.log(law(v, constants, shift))
        return float(residual @ residual)

    shift = _golden(cost, -0.3, 0.3)
    if abs(shift) > 0.29:
        raise CharacteriseError(f"{where}: no threshold shift fits the second sweep")
    return shift


def largest_error(errors):
    """Magnitude of the worst relative error, whatever its sign."""
    return float(np.max(np.abs(errors)))


def charge(time, current):
    return float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2)


def extract(process, tables):
    found = {kind: {} for kind in KINDS}
    for temp_c in TEMPERATURES_C:
        gate, half_gate, body_gate, drain, ramp = (
            tables[name, temp_c] for name in ("gate", "half", "body", "drain", "ramp"))
        where_temp = f"{process} {temp_c} C"
        vgs, vds, time = gate.get("v-sweep"), drain.get("v-sweep"), ramp.get("time")
        if vgs is None or vds is None or time is None:
            raise CharacteriseError(f"{where_temp}: a sweep or time column is missing")
        if len(vgs) != round(VGS_STOP / VGS_STEP) + 1 or abs(vgs[-1] - VGS_STOP) > 1e-6:
            raise CharacteriseError(f"{where_temp}: the Vgs sweep does not end at {VGS_STOP} V")
        if time[-1] < TRAN_STOP_S * (1 - 1e-6):
            raise CharacteriseError(f"{where_temp}: the transient stopped at {time[-1]:g} s")
        linear = point_index(vds, VDS_LINEAR, where_temp)
        half = point_index(vds, VDS_HALF, where_temp)
        full = point_index(vds, VDD, where_temp)
        on = point_index(vgs, VDD, where_temp)
        for kind in KINDS:
            # Every sense current is the current into the device pin, so the pMOS, driven
            # downwards from VDD, gives negative currents and charges.
            sign = 1.0 if kind == "nmos" else -1.0
            rows = {}
            for index, l_um in enumerate(LENGTHS_UM):
                where = f"{where_temp} {kind} L={l_um:g}"
                squares = WIDTH_UM / l_um
                sense = {(group, terminal): sense_names(kind, group, terminal)[index]
                         for group, terminal in (("dc", "d"),) + RAMP_SENSES}
                id_vgs = sign * column(gate, sense["dc", "d"], where)
                id_vds = sign * column(drain, sense["dc", "d"], where)
                if abs(id_vds[full] / id_vgs[on] - 1) > 1e-3:
                    raise CharacteriseError(f"{where}: the two sweeps disagree at 1.8 V, 1.8 V")
                row = fit_alpha_power(vgs, id_vgs / squares, where)
                id_half = sign * column(half_gate, sense["dc", "d"], where)
                row["dibl"] = fit_shift(vgs, id_half / squares, row, where) / (VDD - VDS_HALF)
                id_body = sign * column(body_gate, sense["dc", "d"], where)
                row["body"] = fit_shift(vgs, id_body / squares, row, where) / VSB_BODY

                # linear region and output conductance
                i_lin, i_half, i_sat = id_vds[linear], id_vds[half], id_vds[full]
                row["ron_ohm_um"] = VDS_LINEAR / i_lin * WIDTH_UM
                row["vdsat"] = 2 * VDS_LINEAR * i_sat / i_lin
                row["lambda"] = (i_sat - i_half) / (i_half * VDD - i_sat * VDS_HALF)

                # charges over the ramps
                scale = sign / (VDD * WIDTH_UM)
                row["cg_on_f_per_um"] = scale * charge(time, column(ramp, sense["on", "g"], where))
                row["cg_sat_f_per_um"] = scale * charge(time, column(ramp, sense["sat", "g"], where))
                row["cd_off_f_per_um"] = scale * charge(time, column(ramp, sense["off", "d"], where))
                row["cgdo_f_per_um"] = -scale * charge(time, column(ramp, sense["off", "g"], where))

                for quantity in QUANTITIES:
                    if quantity in ("fit_error", "dibl", "body"):
                        continue
                    value = row[quantity]
                    if not (math.isfinite(value) and value > 0):
                        raise CharacteriseError(f"{where}: {quantity} is {value}, not positive")
                rows[length_key(l_um)] = rounded_row(row)
            found[kind][temperature_key(temp_c)] = rows
    return found


def rounded_row(row):
    result = {}
    for quantity in QUANTITIES:
        value = row[quantity]
        if isinstance(value, dict):
            result[quantity] = {key: rounded(value[key]) for key in FIT_ERROR_KEYS}
        else:
            result[quantity] = rounded(value)
    return result


# Output

def table_text(table):
    # One line per length keeps the 300 entries readable and their diffs small.
    lines = ["{"]
    header = [key for key in table if key != "devices"]
    for key in header:
        lines.append(f"  {json.dumps(key)}: {json.dumps(table[key])},")
    lines.append('  "devices": {')
    kinds = list(table["devices"])
    for kind_index, kind in enumerate(kinds):
        lines.append(f"    {json.dumps(kind)}: {{")
        processes = list(table["devices"][kind])
        for process_index, process in enumerate(processes):
            lines.append(f"      {json.dumps(process)}: {{")
            temperatures = table["devices"][kind][process]
            for temp_index, temp in enumerate(temperatures):
                lines.append(f"        {json.dumps(temp)}: {{")
                lengths = temperatures[temp]
                for length_index, length in enumerate(lengths):
                    comma = "," if length_index < len(lengths) - 1 else ""
                    lines.append(f"          {json.dumps(length)}: {json.dumps(lengths[length])}{comma}")
                lines.append("        }" + ("," if temp_index < len(temperatures) - 1 else ""))
            lines.append("      }" + ("," if process_index < len(processes) - 1 else ""))
        lines.append("    }" + ("," if kind_index < len(kinds) - 1 else ""))
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def characterise(processes):
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise CharacteriseError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / MODEL_LIBRARY
    if not library.is_file():
        raise CharacteriseError(f"model library {library} is missing")

    with ThreadPoolExecutor(max_workers=min(PARALLEL_RUNS, len(processes))) as pool:
        runs = list(pool.map(run_process, processes))
    devices = {kind: {} for kind in KINDS}
    for process, tables in zip(processes, runs):
        for kind, rows in extract(process, tables).items():
            devices[kind][process] = rows
    return {
        "origin": f"Generated by lapse/kit/characterise.py with ngspice and the kit's combined "
                  f"model library. Rebuild it from the repository root with {COMMAND}, with "
                  f"PDK_ROOT set and ngspice on PATH.",
        "notes": NOTES,
        "widths_um": WIDTH_UM,
        "lengths_um": list(LENGTHS_UM),
        "temperatures_c": list(TEMPERATURES_C),
        "processes": list(processes),
        "devices": devices,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lapse.kit.characterise")
    parser.add_argument("output", nargs="?", type=Path, default=TABLE)
    parser.add_argument("--processes", nargs="+", choices=PROCESSES, default=list(PROCESSES))
    args = parser.parse_args(argv)
    processes = list(dict.fromkeys(args.processes))

    try:
        table = characterise(processes)
    except CharacteriseError as error:
        sys.exit(f"characterise: {error}")

    # Written through a temporary file so that a failed write leaves no partial table.
    temporary = args.output.with_name(args.output.name + ".tmp")
    try:
        temporary.write_text(table_text(table))
        os.replace(temporary, args.output)
    except OSError as error:
        sys.exit(f"characterise: cannot write {args.output}: {error}")
    print(f"characterise: wrote {args.output} ({', '.join(processes)})")


# Reading the table

def load_device_constants(path=None):
    """The constants table, checked for every process, temperature, kind and length."""
    path = Path(path) if path is not None else TABLE
    if not path.is_file():
        raise ValueError(f"device constants file {path} is missing")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"device constants file {path} is not valid JSON: {error}")

    def need(mapping, key, where):
        if not isinstance(mapping, dict) or key not in mapping:
            raise ValueError(f"device constants file {path}: key '{key}' is missing{where}")
        return mapping[key]

    for key in ("origin", "notes", "widths_um", "lengths_um", "temperatures_c", "processes",
                "devices"):
        need(table, key, "")
    try:
        lengths = [float(value) for value in table["lengths_um"]]
        temperatures = [float(value) for value in table["temperatures_c"]]
        processes = [str(value) for value in table["processes"]]
    except (TypeError, ValueError):
        raise ValueError(f"device constants file {path}: lengths, temperatures or processes "
                         f"are not lists of numbers and names")
    if len(lengths) < 2 or lengths != sorted(set(lengths)) or not temperatures or not processes:
        raise ValueError(f"device constants file {path}: lengths must rise, and temperatures "
                         f"and processes must not be empty")

    for kind in KINDS:
        by_process = need(table["devices"], kind, " under devices")
        for process in processes:
            by_temp = need(by_process, process, f" under devices.{kind}")
            for temp in temperatures:
                by_length = need(by_temp, temperature_key(temp), f" under devices.{kind}.{process}")
                for l_um in lengths:
                    where = f" under devices.{kind}.{process}.{temperature_key(temp)}"
                    row = need(by_length, length_key(l_um), where)
                    where += f".{length_key(l_um)}"
                    for quantity in QUANTITIES:
                        value = need(row, quantity, where)
                        values = ([need(value, key, f"{where}.fit_error") for key in FIT_ERROR_KEYS]
                                  if quantity == "fit_error" else [value])
                        for number in values:
                            if (isinstance(number, bool) or not isinstance(number, (int, float))
                                    or not math.isfinite(number)):
                                raise ValueError(f"device constants file {path}: {quantity} "
                                                 f"is not a finite number{where}")
    return table


def device_constants(kind, process, temp_c, l_um, table=None):
    """The constants of one device at length l_um, interpolated linearly in L."""
    if table is None:
        table = load_device_constants()
    if kind not in table["devices"]:
        raise ValueError(f"unknown device kind '{kind}' (known: {', '.join(table['devices'])})")
    if process not in table["processes"]:
        raise ValueError(f"unknown process '{process}' (known: {', '.join(table['processes'])})")
    temperatures = [float(value) for value in table["temperatures_c"]]
    try:
        temp_c = float(temp_c)
    except (TypeError, ValueError):
        raise ValueError(f"temperature '{temp_c}' is not a number")
    if temp_c not in temperatures:
        known = ", ".join(f"{value:g}" for value in temperatures)
        raise ValueError(f"temperature {temp_c:g} C is not tabulated (known: {known})")
    lengths = [float(value) for value in table["lengths_um"]]
    try:
        l_um = float(l_um)
    except (TypeError, ValueError):
        raise ValueError(f"length '{l_um}' is not a number")
    if not (lengths[0] <= l_um <= lengths[-1]):
        raise ValueError(f"L = {l_um} um is outside the tabulated {lengths[0]:g} to {lengths[-1]:g} um")

    rows = table["devices"][kind][process][temperature_key(temp_c)]
    upper = next(index for index, value in enumerate(lengths) if value >= l_um)
    lower = upper if lengths[upper] == l_um else upper - 1
    span = lengths[upper] - lengths[lower]
    fraction = (l_um - lengths[lower]) / span if span > 0 else 0.0
    first, second = rows[length_key(lengths[lower])], rows[length_key(lengths[upper])]

    def blend(a, b):
        if isinstance(a, dict):
            return {key: blend(a[key], b[key]) for key in a}
        return a + fraction * (b - a)

    return {quantity: blend(first[quantity], second[quantity]) for quantity in QUANTITIES}


if __name__ == "__main__":
    main()
