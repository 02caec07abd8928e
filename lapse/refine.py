"""Refinement of the model's sizing over batches of ngspice runs.

Each round simulates the sign-off benches at the corners where the corrected model
comes closest to each binding row, fits one correction factor per figure, and solves
the sizing again on the corrected model. Mismatch samples run only once the corner
runs meet every row, in the round that may be the last.
"""

import copy
import csv
import json
import logging
import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path
from queue import Empty, Queue

import numpy as np
from scipy.optimize import least_squares

from lapse import benches, render, sizing as sizer, topologies

ROOT = Path(__file__).resolve().parent.parent
ROUNDS = 4
# how far a re-solve may move each variable, as a factor, from the sizing that ngspice ran
REACH = 1.5
# The first solve stays within this factor of its start. Far from the sizings at which it
# was held against ngspice the model's offset goes wrong: with I2's pMOS at 1.59 um and
# I6 at 1.3 um it put the offset sigma at 4.8 mV against 7.98 mV in ngspice, where the
# share of each I2 pMOS had grown from 1.79 to 3.78 mV and of each I6 top nMOS from 1.06
# to 2.85 mV (offset budget study on both sizings, 2026-12-26).
FIRST_REACH = 1.5
MODEL_REPAIRS = 6
# Some multi-finger geometries fall in a bin of the kit's models that was fitted for wider
# fingers. pfet_01v8 at 5.55 / 0.15 um in three fingers carries 0.13 mA at tt with its gate
# at 0 V, against 0.95 mA in two fingers, and a sizing run with that I2 pMOS lost its large
# decisions; nfet_01v8 at 3.54 / 0.6 um in two fingers carries 3.5 mA at ss, -40 C with
# its gate at 1.62 V, against 0.63 mA in one (runs of 2026-12-27). A device whose current
# is off the one-finger current by more than this factor either way is redrawn.
CURRENT_RATIO_MIN = 0.7
# lengths (um) at which the bins of the kit's nfet_01v8 and pfet_01v8 models meet
BIN_LENGTHS_UM = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
SAMPLE_SEED = 4211
# the bench figures that each row reads, and the model figure each is fitted against
FIGURES = {
    "delay": ("transient", "delay_ps"),
    "decision": ("decision", "resolve_ps"),
    "energy": ("transient", "energy_fJ"),
    "reset": ("decision", "reset_level_pct"),
}
BENCH_FIGURES = {
    "transient": ("delay_ps", "energy_fJ"),
    "decision": ("resolve_ps", "reset_level_pct"),
    "offset": ("offset_mV",),
}
# a reset left short of this share of VDD when CLK rises pulls the next decision (outputs
# that reset low must be back under 100 less it)
RESET_LEVEL_PCT = 99.0
# the refinement holds the outputs closer, because the memory row sees a residue of
# 0.2% of VDD (lapse/sizing.py, SETTLED_LEVEL)
SETTLED_PCT = 100 * sizer.SETTLED_LEVEL
RESET_STRETCH = 1.25
# Mismatch runs use the kit's continuous models, whose mismatch sections load in
# ngspice where the combined library's do not.
MISMATCH_MODELS = """.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_{process}.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/{process}.spice"""


class RunFailed(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    """One ngspice run: a bench at a corner, or one mismatch sample at the typical corner."""
    name: str
    bench: str
    corner: object
    seed: int | None = None


def workers():
    """As many workers as this process may use cores."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def netlist(sizing, folder):
    """The sized comparator's netlist, from its schematic through xschem as in the build."""
    folder = Path(folder)
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (cells / "sizing.json").write_text(json.dumps(sizing, indent=2) + "\n")
    render.render(cells / "sizing.json", cells)
    if not os.environ.get("PDK_ROOT"):
        raise RunFailed("xschem needs PDK_ROOT in the environment")
    # the kit's xschemrc is found through PDK, which a new shell may lack
    environment = dict(os.environ, PDK=os.environ.get("PDK") or "sky130A")
    rc = folder / "xschemrc"
    rc.write_text("source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc\n"
                  f"append XSCHEM_LIBRARY_PATH :{cells.resolve()}\n")
    home = Path(os.environ.get("HOME") or folder)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    top = sizing["cell"]
    result = subprocess.run(
        ["xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x", "--tcl",
         "set top_is_subckt 1; set undo_type memory", "-o", str(folder), str(cells / f"{top}.sch")],
        capture_output=True, text=True, timeout=300, env=environment)
    path = folder / f"{top}.spice"
    if result.returncode != 0 or not path.is_file() or path.stat().st_size == 0:
        raise RunFailed(f"xschem wrote no netlist of {cells / (top + '.sch')}:\n"
                        f"{(result.stdout + result.stderr)[-2000:]}")
    return path


def deck(job, sizing, netlist_path, spec):
    """The bench text of one job: the corner's models, temperature and supply."""
    corner = job.corner
    if job.seed is None:
        models = f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}"
        options = ()
    else:
        models = MISMATCH_MODELS.format(process=corner.process)
        options = (f".option seed={job.seed}",)
    text = benches.render_bench(job.bench, sizing["clock"], topology=spec.topology, models=models,
                                netlist=str(Path(netlist_path).resolve()), vdd=corner.vdd,
                                temp=corner.temp, options=options)
    if job.bench == "decision":
        # the decision row's run, with its common mode, and not the vcm_range one
        text = _set_parameter(text, "vcm", f"{spec.vcm:g}")
    return text


def _set_parameter(text, name, value):
    text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
    if count != 1:
        raise RunFailed(f"the deck has {count} lines setting {name}, not one")
    return text


def read_figures(log_text, names, where):
    """The figures a run printed as 'name = value'; a missing or repeated one fails."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log_text, flags=re.M | re.I)
        if len(values) != 1:
            raise RunFailed(f"{where}: {name} printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise RunFailed(f"{where}: {name} = {values[0]} is not a number") from None
    return found


def _batch_simulator():
    """spicelib's ngspice, run as 'ngspice -b -o LOG DECK'. spicelib's own command adds
    -r RAW, under which ngspice skips the decks' control blocks and every .meas."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    class BatchNGspice(NGspiceSimulator):
        @classmethod
        def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None,
                cwd=None, exe_log=False):
            netlist_file = Path(netlist_file)
            command = [*cls.spice_exe, "-b", "-o", netlist_file.with_suffix(".log").as_posix(),
                       netlist_file.as_posix()]
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            with open(netlist_file.with_suffix(".exe.log"), "w") as console:
                return subprocess.run(command, timeout=timeout, stdout=console,
                                      stderr=subprocess.STDOUT, cwd=cwd, env=environment).returncode

    BatchNGspice.spice_exe = [shutil.which("ngspice")]
    return BatchNGspice


def run_batch(decks, folder, worker_count=None, progress=None):
    """Run named decks (name: (text, figure names)) through spicelib's ngspice runner,
    one run at a time in each worker's own folder, and return each run's figures. A run
    that fails stops the batch with its name."""
    from spicelib.sim.sim_runner import SimRunner

    if shutil.which("ngspice") is None:
        raise RunFailed("ngspice is not on PATH")
    simulator = _batch_simulator()
    # spicelib looks for a raw file that these runs never write; the run's own exit code
    # and printed figures are what count here
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    folder = Path(folder)
    count = max(1, min(worker_count or workers(), len(decks)))
    queue = Queue()
    for name in sorted(decks):
        queue.put(name)
    results, failures = {}, []
    lock = threading.Lock()

    def work(index):
        place = folder / f"worker{index}"
        staging = place / "decks"
        staging.mkdir(parents=True, exist_ok=True)
        runner = SimRunner(simulator=simulator, parallel_sims=1, output_folder=str(place),
                           cwd=str(place), timeout=3600)
        while not failures:
            try:
                name = queue.get_nowait()
            except Empty:
                return
            try:
                figures = one_run(runner, place, staging, name)
            except Exception as error:  # a thread's error must reach the caller
                with lock:
                    failures.append(error if isinstance(error, RunFailed) else RunFailed(
                        f"ngspice run {name} in {place}: {type(error).__name__}: {error}"))
                return
            with lock:
                results[name] = figures
            if progress is not None:
                progress(name)

    def one_run(runner, place, staging, name):
        text, names = decks[name]
        source = staging / f"{name}.spice"
        source.write_text(text)
        task = runner.run(source, run_filename=f"{name}.spice", exe_log=True)
        runner.wait_completion()
        path = place / f"{name}.spice"
        outputs = [path.with_suffix(suffix) for suffix in (".log", ".fail", ".exe.log")]
        log = "".join(item.read_text(errors="replace") for item in outputs if item.exists())
        if task is None or task.retcode != 0:
            code = "no start" if task is None else task.retcode
            raise RunFailed(f"ngspice run {name} failed (exit {code}) in {place}:\n{log[-1500:]}")
        lines = log.splitlines()
        # a model error names the device on the line after it
        errors = [" ".join(lines[index:index + 2]).strip() for index, line in enumerate(lines)
                  if re.match(r"\s*(Fatal|Error)\b", line)]
        if errors:
            raise RunFailed(f"ngspice run {name} in {place} stopped: " + " | ".join(errors[:4]))
        return read_figures(log, names, f"ngspice run {name} in {place}")

    threads = [threading.Thread(target=work, args=(index,)) for index in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        if len(failures) == 1:
            raise failures[0]
        raise RunFailed(f"{len(failures)} ngspice runs failed:\n" + "\n".join(str(item) for item in failures))
    missing = sorted(set(decks) - set(results))
    if missing:
        raise RunFailed(f"ngspice runs {', '.join(missing)} gave no figures")
    return results


def model_corners(spec):
    """Every process and temperature of the locked corners, at its highest supply."""
    found = {}
    for corner in spec.corners:
        key = (corner.process, corner.temp)
        if key not in found or corner.vdd > found[key].vdd:
            found[key] = corner
    return [found[key] for key in sorted(found)]


def checked_devices(sizing):
    """(instance, unit, entry, kind) of one device of each pair and of each device
    without one; entry is None where the unit is a device of its own."""
    topology = topologies.get_topology(sizing["cell"])
    seconds = {second for _, second in topology.PAIRS}
    found = []
    for unit in topology.UNITS:
        if unit in seconds:
            continue
        keys = topology.device_keys(unit)
        if keys is None:
            found.append((f"x{unit}", unit, None, topology.device_kind(unit)))
        else:
            found += [(f"x{unit}_{key}", unit, key, kind) for key, (kind, _) in keys.items()]
    return found


def _size(sizing, unit, key):
    entry = sizing[topologies.get_topology(sizing["cell"]).SECTION][unit]
    return entry if key is None else entry[key]


def model_check_deck(sizing, corner):
    """One operating point with every device of the sizing on, so that ngspice checks the
    kit's model of each geometry at this process and temperature, and the drain current
    of each device beside that of the same W and L in one finger."""
    lines = [f"Kit model check at {corner.process}, {corner.temp:g} C",
             f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}",
             f".temp {corner.temp:g}", f"vsupply vdd 0 {corner.vdd:g}"]
    models = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
    ratios = []
    for instance, unit, key, kind in checked_devices(sizing):
        size = _size(sizing, unit, key)
        for name, fingers in ((instance, size["nf"]), (f"{instance}_one", 1)):
            # a 0 V source at the drain carries the device's current
            if kind == "nmos":
                lines.append(f"v{name} vdd d{name} 0")
                pins = f"d{name} vdd 0 0"
            else:
                lines.append(f"v{name} d{name} 0 0")
                pins = f"d{name} 0 vdd vdd"
            lines.append(f"{name} {pins} {models[kind]} L={size['l']:g} W={size['w']:g} nf={fingers}")
        ratios.append(f"let ratio = abs(i(v{instance}))/abs(i(v{instance}_one))")
        ratios.append(f"echo {current_name(instance)} = $&ratio")
    lines += [".control", "set num_threads=1", "op", *ratios, "echo model_check = 1", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines)


def current_name(instance):
    """The figure that the model check prints for one device: its current over the one-finger one."""
    return f"current_ratio_{instance.lower()}"


def failing_device(error_text, sizing):
    """(unit, entry, kind) of the device whose model ngspice refused, from its error."""
    for instance, unit, key, kind in checked_devices(sizing):
        if re.search(rf"instance \S*?{re.escape(instance)}\b", error_text, flags=re.I):
            return unit, key, kind
    return None


def weak_device(results, sizing):
    """(unit, entry, kind) of the first device whose current is off one finger's."""
    for instance, unit, key, kind in checked_devices(sizing):
        if any(not CURRENT_RATIO_MIN <= figures[current_name(instance)] <= 1 / CURRENT_RATIO_MIN
               for figures in results.values()):
            return unit, key, kind
    return None


def settle_models(spec, sizing, folder, worker_count=None):
    """The sizing with each device the kit's binned models refuse at some corner, or
    model far off the same W and L in one finger, drawn in fewer, wider fingers.
    nfet_01v8 at 5.685 / 0.45 um in three fingers gets a negative Pclm at fs, -40 C, and
    ngspice stops, while the same width in one or two fingers runs. Returns the sizing and
    the runs spent."""
    sizing = copy.deepcopy(sizing)
    section = spec.topology.SECTION
    spent = 0
    for attempt in range(MODEL_REPAIRS + 1):
        figures = ("model_check", *(current_name(instance) for instance, *_ in checked_devices(sizing)))
        decks = {f"model_{corner.process}_{_temp_name(corner.temp)}": (model_check_deck(sizing, corner), figures)
                 for corner in model_corners(spec)}
        spent += len(decks)
        try:
            results = run_batch(decks, Path(folder) / f"check{attempt}", worker_count)
            device = weak_device(results, sizing)
            if device is None:
                return sizing, spent
            label = device[0] if device[1] is None else f"{device[0]} {device[1]}"
            error = (f"the kit's model gives {label} a current off that of one finger by more "
                     f"than a factor {1 / CURRENT_RATIO_MIN:.3g}")
        except RunFailed as failure:
            error = str(failure)
            device = failing_device(error, sizing)
            if device is None or attempt == MODEL_REPAIRS:
                raise
        if attempt == MODEL_REPAIRS:
            raise RunFailed(error)
        unit, key, kind = device
        size = _size(sizing, unit, key)
        label = unit if key is None else f"{unit} {key}"
        if size["nf"] > 1:
            width, length, fingers = spec.kit.snap_device(kind, size["w"], size["l"], size["nf"] - 1)
        else:
            # one finger and still refused: the next shorter length at which the kit's
            # bins meet, where the model was fitted
            shorter = [value for value in BIN_LENGTHS_UM if value < size["l"] - 1e-9]
            if not shorter:
                raise RunFailed(f"the kit's model refuses {label} at {size['w']:g} / "
                                f"{size['l']:g} um in one finger: {error}") from None
            width, length, fingers = spec.kit.snap_device(kind, size["w"], shorter[-1], 1)
        for name in _pair(spec.topology, unit):
            resized = {"w": width, "l": length, "nf": fingers}
            if key is None:
                sizing[section][name] = resized
            else:
                sizing[section][name][key] = resized


def _pair(topology, unit):
    for pair in topology.PAIRS:
        if unit in pair:
            return pair
    return (unit,)


def _temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def fit_correction(predicted, simulated):
    """One factor that scales the model's figures onto ngspice's over the corners both
    have, by least squares."""
    corners = sorted(set(predicted) & set(simulated))
    pairs = [(predicted[c], simulated[c]) for c in corners
             if math.isfinite(predicted[c]) and math.isfinite(simulated[c]) and predicted[c] > 0]
    if not pairs:
        raise RunFailed("no corner has both a finite prediction and a simulated figure")
    model_values = np.array([p for p, _ in pairs])
    sim_values = np.array([s for _, s in pairs])
    fit = least_squares(lambda factor: factor[0] * model_values - sim_values, x0=[1.0])
    return float(fit.x[0])


def worst_corner(figures, larger_is_worse=True):
    """The corner of the worst figure in a {corner: value} map."""
    if not figures:
        raise ValueError("no figures to pick a worst corner from")
    pick = max if larger_is_worse else min
    return pick(sorted(figures), key=lambda corner: figures[corner])


def offset_statistics(samples):
    """Sigma and the 3-sigma bound about zero (mV) of offset samples."""
    values = np.array(list(samples), dtype=float)
    if len(values) < 2:
        raise RunFailed("fewer than two offset samples")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "bound": max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))}


@dataclass
class Outcome:
    sizing: dict
    rounds: list
    runs: int
    transients: int
    evaluations: int
    met: bool
    corrections: dict
    # offset statistics by mismatch corner, and the ratio of each to the model
    offset: dict | None
    observed: dict
    final: dict


def collect(jobs, results, layout):
    """Figures by row and corner, the layout rows scaled by their layout factors."""
    simulated = {}
    for name, job in jobs.items():
        for row_name, (bench, figure) in FIGURES.items():
            if bench == job.bench:
                factor = layout.get(row_name, {}).get(job.corner.name, 1.0)
                simulated.setdefault(row_name, {})[job.corner.name] = results[name][figure] * factor
    return simulated


def final_check(spec, sizing, folder, layout=None, worker_count=None, progress=None, path=None):
    """Transient and decision benches at every locked corner of one sizing."""
    path = path or netlist(sizing, Path(folder) / "netlist")
    jobs = {f"{bench}_{corner.name}": Job(f"{bench}_{corner.name}", bench, corner)
            for bench in ("transient", "decision") for corner in spec.corners}
    decks = {name: (deck(job, sizing, path, spec), BENCH_FIGURES[job.bench])
             for name, job in jobs.items()}
    results = run_batch(decks, Path(folder) / "runs", worker_count, progress)
    return collect(jobs, results, layout or {}), collect(jobs, results, {}), len(results)


def _judge(spec, name, value):
    """Slack of a simulated figure against its row, with the margin; positive when met."""
    if name == "reset":
        return reset_slack(spec.topology, value, SETTLED_PCT)
    bound = sizer.limit(spec, name)
    return bound - value


def reset_slack(topology, value, level_pct):
    """How far the outputs came back past level_pct of VDD (high reset) or under 100 less
    it (low reset) when CLK rose, in % of VDD; negative when short."""
    if topology.RESET_LEVEL == "high":
        return value - level_pct
    return (100 - level_pct) - value


def refine(spec, start, folder, residual_v, layout=None, rounds=ROUNDS, worker_count=None,
           samples=None, seed=SAMPLE_SEED, report=print, progress=None):
    """Solve on the model, then correct it round by round against ngspice. layout holds
    extracted over schematic factors by row and corner, which scale the schematic runs.

    Each round runs the model's worst corners of each row and every corner that missed in
    an earlier round. Once those meet, the round runs every locked corner, and once every
    corner meets, the mismatch samples."""
    folder = Path(folder)
    layout = layout or {}
    samples = samples or sizer.row(spec, "offset_sigma").samples
    # The reset is judged on the schematic, and the extracted wiring slows it as it slows
    # the delay: at 1144 ps of reset the schematic's outputs came within 0.1% of VDD and the
    # extracted ones only to 99.80% (2026-12-26). The model's reset time therefore starts at
    # the largest delay factor of the layout.
    corrections = {"reset": max(layout.get("delay", {}).values(), default=1.0)}
    observed = {}
    missed = {row_name: set() for row_name in ("delay", "decision", "reset")}
    counts = {"runs": 0, "transients": 0, "evaluations": 0}
    history = []
    typical = spec.corners[0]

    def spend(results):
        counts["runs"] += len(results)
        counts["transients"] += len(results)

    def solved(start_sizing, place, reach=None):
        picks, _ = sizer.worst_corners(spec, start_sizing, residual_v, corrections, observed=observed)
        for row_name, corners in missed.items():
            picks[row_name] = picks[row_name] + sorted(corners - set(picks[row_name]))
        held, energy_corner = sizer.corner_plan(picks)
        problem = sizer.Problem(spec, residual_v, held, energy_corner, dict(corrections),
                                observed=dict(observed), stretch=sizer.stretch_plan(spec, picks))
        found, spent, _ = sizer.solve_on_grid(problem, sizer.values_of(start_sizing), reach=reach)
        counts["evaluations"] += spent
        found, checks = settle_models(spec, found, place / "models", worker_count)
        counts["runs"] += checks
        return found

    sizing = solved(start, folder / "round1", FIRST_REACH)
    final = None
    for number in range(1, rounds + 1):
        place = folder / f"round{number}"
        picks, table = sizer.worst_corners(spec, sizing, residual_v, corrections,
                                           count=sizer.WORST_CORNERS + 1, observed=observed)
        path = netlist(sizing, place / "netlist")
        jobs = {}
        for row_name in ("delay", "decision", "reset"):
            bench = FIGURES[row_name][0]
            for corner_name in sorted(set(picks[row_name]) | missed[row_name]):
                jobs[f"{bench}_{corner_name}"] = Job(f"{bench}_{corner_name}", bench,
                                                     spec.corner(corner_name))
        decks = {name: (deck(job, sizing, path, spec), BENCH_FIGURES[job.bench])
                 for name, job in jobs.items()}
        results = run_batch(decks, place / "runs", worker_count, progress)
        spend(results)
        simulated = collect(jobs, results, layout)

        # the corrected model must hold the rows at the corners that were not run
        _learn(simulated, table, corrections, observed)
        slack = _corner_slack(spec, simulated, table, corrections)
        final = None
        if min(slack.values()) >= 0:
            simulated, schematic, ran = final_check(spec, sizing, place / "every_corner", layout,
                                                    worker_count, progress, path)
            counts["runs"] += ran
            counts["transients"] += ran
            final = {"with_layout": simulated, "schematic": schematic}
            _learn(simulated, table, corrections, observed)
            slack = _corner_slack(spec, simulated, table, corrections)
        for row_name in missed:
            missed[row_name] |= {corner for corner, value in simulated.get(row_name, {}).items()
                                 if _judge(spec, row_name, value) < 0}
        if simulated["reset"] and min(reset_slack(spec.topology, value, SETTLED_PCT)
                                      for value in simulated["reset"].values()) < 0:
            corrections["reset"] = corrections.get("reset", 1.0) * RESET_STRETCH

        offset = None
        if min(slack.values()) >= 0:
            sample_jobs = {}
            for corner_name in spec.mismatch_corners:
                for index in range(samples):
                    name = f"offset_{corner_name}_sample{index:03d}"
                    sample_jobs[name] = Job(name, "offset", spec.corner(corner_name), seed + index)
            decks = {name: (deck(job, sizing, path, spec), BENCH_FIGURES["offset"])
                     for name, job in sample_jobs.items()}
            results = run_batch(decks, place / "samples", worker_count, progress)
            spend(results)
            offset = {}
            for corner_name in spec.mismatch_corners:
                found = offset_statistics(results[f"offset_{corner_name}_sample{index:03d}"]["offset_mV"]
                                          for index in range(samples))
                offset[corner_name] = found
                # each mismatch corner keeps its own ratio to the model, the typical one
                # the row's factor as well
                model_sigma = sizer.predict(spec, sizing, spec.corner(corner_name), residual_v,
                                            ("offset_sigma",))
                for row_name, figure in (("offset_sigma", "sigma"), ("offset_3sigma", "bound")):
                    ratio = found[figure] / model_sigma[row_name]
                    observed[row_name, corner_name] = ratio
                    if corner_name == typical.name:
                        corrections[row_name] = ratio
                    slack[f"{row_name}@{corner_name}"] = sizer.limit(spec, row_name, corner_name) - found[figure]

        met = min(slack.values()) >= 0 and offset is not None
        predicted = {row_name: {corner: table[corner][row_name] for corner in simulated[row_name]}
                     for row_name in ("delay", "decision")}
        history.append({"round": number, "sizing": sizing, "simulated": simulated,
                        "predicted": predicted, "corrections": dict(corrections),
                        "offset": offset, "slack": slack, "met": met, "every_corner": final is not None})
        report(history[-1])
        if met or number == rounds:
            break
        try:
            sizing = solved(sizing, folder / f"round{number + 1}", REACH)
        except sizer.SizingFailed as error:
            # the corrected model holds no sizing near this one; the last stands, unmet
            history[-1]["stopped"] = str(error)
            break

    if final is None:
        simulated, schematic, ran = final_check(spec, sizing, folder / "every_corner", layout,
                                                worker_count, progress)
        counts["runs"] += ran
        counts["transients"] += ran
        final = {"with_layout": simulated, "schematic": schematic}
    last = history[-1]
    return Outcome(sizing=last["sizing"], rounds=history, runs=counts["runs"],
                   transients=counts["transients"], evaluations=counts["evaluations"],
                   met=last["met"], corrections=dict(corrections), offset=last["offset"],
                   observed={key: value for key, value in observed.items() if key[0] in sizer.MISMATCH_ROWS},
                   final=final)


def _corner_slack(spec, simulated, table, corrections):
    """Slack of every simulated figure, and of the corrected model at the other corners."""
    slack = {f"{row_name}@{corner}": _judge(spec, row_name, value)
             for row_name, values in simulated.items() if row_name != "energy"
             for corner, value in values.items()}
    for corner, figures in table.items():
        for row_name in ("delay", "decision"):
            if corner not in simulated[row_name]:
                slack[f"{row_name}@{corner} (model)"] = (
                    sizer.limit(spec, row_name) - figures[row_name] * corrections.get(row_name, 1.0))
    return slack


def _learn(simulated, table, corrections, observed):
    """One least-squares factor per figure over the corners run, and the ratio that each
    corner run showed, which the next solve holds at that corner."""
    for row_name in ("delay", "decision"):
        predicted = {corner: table[corner][row_name] for corner in simulated[row_name]}
        corrections[row_name] = fit_correction(predicted, simulated[row_name])
        for corner, value in simulated[row_name].items():
            if math.isfinite(predicted[corner]) and predicted[corner] > 0:
                observed[row_name, corner] = value / predicted[corner]


# Layout factors: extracted over schematic figures of one sized design, by corner

LAYOUT_ROWS = ("delay", "decision")


def read_extracted(path, rows=LAYOUT_ROWS):
    """Extracted figures of a sign-off values.csv, {row: {corner: value}}."""
    path = Path(path)
    try:
        handle = path.open(newline="")
    except OSError as error:
        raise RunFailed(f"{path}: cannot read the sign-off figures ({error.strerror})") from None
    found = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise RunFailed(f"{path}: expected the columns row, where, value and netlist")
        for number, line in enumerate(reader, start=2):
            if line["row"] not in rows or line["netlist"] != "layout":
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunFailed(f"{path}: line {number}: value {line['value']!r} is not a number") from None
            found.setdefault(line["row"], {})[line["where"].split(" ")[0]] = value
    for row_name in rows:
        if row_name not in found:
            raise RunFailed(f"{path}: no extracted figures of the row {row_name}")
    return found


def layout_factors(spec, sizing, extracted, folder, worker_count=None, progress=None):
    """Extracted over schematic figure at every corner of every layout row."""
    path = netlist(sizing, Path(folder) / "netlist")
    jobs = {}
    for row_name in LAYOUT_ROWS:
        bench = FIGURES[row_name][0]
        for corner in spec.corners:
            jobs[f"{bench}_{corner.name}"] = Job(f"{bench}_{corner.name}", bench, corner)
    decks = {name: (deck(job, sizing, path, spec), BENCH_FIGURES[job.bench])
             for name, job in jobs.items()}
    results = run_batch(decks, Path(folder) / "runs", worker_count, progress)
    factors, schematic = {}, {}
    for row_name in LAYOUT_ROWS:
        bench, figure = FIGURES[row_name]
        for corner in spec.corners:
            value = results[f"{bench}_{corner.name}"][figure]
            if corner.name not in extracted[row_name]:
                raise RunFailed(f"no extracted {row_name} figure at {corner.name}")
            schematic.setdefault(row_name, {})[corner.name] = value
            factors.setdefault(row_name, {})[corner.name] = round(extracted[row_name][corner.name] / value, 4)
    return factors, schematic, len(results)


def read_layout_factors(path, measured):
    """The layout factors file, checked for every layout row at every corner of the
    specification it was measured at."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise RunFailed(f"{path}: cannot read the layout factors ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RunFailed(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None
    factors = data.get("factors") if isinstance(data, dict) else None
    if not isinstance(factors, dict):
        raise RunFailed(f"{path}: missing the key 'factors'")
    for row_name in LAYOUT_ROWS:
        for corner in measured.corners:
            value = factors.get(row_name, {}).get(corner.name) if isinstance(factors.get(row_name), dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise RunFailed(f"{path}: factors.{row_name}.{corner.name} must be a positive number")
    return factors


def look_up_factors(factors, measured, spec):
    """The factors at each corner of spec, taken from the measured corner of the same
    process nearest in temperature and supply, and the corners of spec that lie outside
    the span of temperature or supply that the factors were measured over."""
    found, outside = {}, []
    for corner in spec.corners:
        same = [item for item in measured.corners if item.process == corner.process]
        if not same:
            raise RunFailed(f"no layout factor was measured at process {corner.process} (corner {corner.name})")
        temps = [item.temp for item in same]
        supplies = [item.vdd for item in same]
        temp_span = max(max(temps) - min(temps), 1.0)
        supply_span = max(max(supplies) - min(supplies), 1e-3)
        nearest = min(same, key=lambda item: (abs(item.temp - corner.temp) / temp_span
                                              + abs(item.vdd - corner.vdd) / supply_span))
        if not (min(temps) <= corner.temp <= max(temps) and min(supplies) <= corner.vdd <= max(supplies)):
            outside.append(corner.name)
        for row_name in LAYOUT_ROWS:
            found.setdefault(row_name, {})[corner.name] = factors[row_name][nearest.name]
    return found, outside
