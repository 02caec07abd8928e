"""Sizing of the comparator on the equation model.

The gate sizes and the clock phase split are solved with scipy's COBYLA so that every
binding row, scaled by its correction factor, keeps the spec's margin at the corners the
model finds worst, while the energy at its worst corner and the area are made small.
Pairs share one entry, and every size is snapped to the kit grid at the end.
"""

import copy
import dataclasses
import math
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize
from scipy.stats import qmc

from lapse import topologies

# one finger for every 2 um of width, as the hand sizing drew its input devices
FINGER_MAX_UM = 2.0
MODEL_ROWS = ("delay", "decision", "offset_sigma", "offset_3sigma", "area")
# The reset row asks for the outputs within 1% of VDD, but a residue of that size reaches
# the next decision through the latch: in a sign-off run whose lowest output when CLK
# rose was 99.80% of VDD (ss, -40 C, 1.62 V), the memory row read 0.21 mV at ss, 125 C,
# 1.62 V, over its 0.2 mV, and in runs at 99.93 and 99.98% it read 0.02 mV (sign-off
# runs of 2026-12-26). The solve therefore holds the time for the
# low output to come within 0.1% of VDD.
SETTLED_LEVEL = 0.999
# Stretch rows may be out of reach, so they are not held as constraints. Energy and
# kickback each add their shortfall against the margin, times this weight, to the cost.
STRETCH_WEIGHT = 10.0
# rows that the offset bench measures on mismatch samples, at the spec's mismatch corners
MISMATCH_ROWS = ("offset_sigma", "offset_3sigma")
SOLVE_EVALUATIONS = 200
WORST_CORNERS = 1
REPAIRS = 4
FEASIBLE_INSIDE = 0.01
# a power of two, as the Sobol sequence wants; its first point, the corner of the range, is dropped
SEARCH_POINTS = 32
CONFIDENCE_Z = 1.645
RESERVE_STEP = 0.005


class SizingFailed(RuntimeError):
    pass


@dataclass
class Problem:
    """What one solve needs: the spec, the corrections so far and the corners to hold."""
    spec: object
    residual_v: float
    held: dict
    energy_corner: str
    corrections: dict = field(default_factory=dict)
    # ratio of ngspice to the model seen at one corner, by (row, corner), held there in
    # place of the row's factor
    observed: dict = field(default_factory=dict)
    # slack the solver must leave beyond the margin, raised when the snapped sizing misses
    reserve: float = 0.0
    # stretch rows other than energy, by corner, which the cost weighs
    stretch: dict = field(default_factory=dict)

    def correction(self, row, corner=None):
        return self.observed.get((row, corner), self.corrections.get(row, 1.0))


def _fingers(width):
    return max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))


def _device(kind, width, length, kit):
    fingers = _fingers(width)
    w, l, nf = kit.snap_device(kind, width, length, fingers)
    return {"w": w, "l": l, "nf": nf}


def _loose_device(width, length):
    """A device off the grid, for the solver's smooth steps. Its finger count runs
    smoothly too, so that the area has no steps."""
    return {"w": float(width), "l": float(length), "nf": max(1.0, float(width) / FINGER_MAX_UM)}


def build_sizing(values, spec, snap=True):
    """A sizing dict from the named variables; with snap, on the kit grid."""
    minimum = spec.kit.DEVICES["nmos"]["l_min_um"]

    def device(kind, width, length=minimum):
        return _device(kind, width, length, spec.kit) if snap else _loose_device(width, length)

    topology = spec.topology
    return {"cell": topology.NAME, "grid_um": spec.kit.GRID_UM,
            "clock": clock_split(values, spec, snap),
            topology.SECTION: topology.sizes(values, device)}


def clock_split(values, spec, snap=True):
    """Phases (ns) in whole picoseconds when snapped: the topology's free phases from
    values, the others from the spec, and reset takes what is left of the period."""
    topology = spec.topology
    period = round(spec.period / 1e-12) / 1000
    phases = {}
    for phase in topology.PHASES[:-1]:
        if phase in topology.FREE_PHASES:
            phases[phase] = round(values[phase] * 1000) / 1000 if snap else values[phase]
        else:
            phases[phase] = round(spec.phases[phase] / 1e-12) / 1000
    reset = period
    for value in phases.values():
        reset -= value
    phases[topology.PHASES[-1]] = round(reset * 1000) / 1000 if snap else reset
    return {"period_ns": period, **{f"{phase}_ns": value for phase, value in phases.items()},
            "edge_ps": round(spec.phases["edge"] / 1e-12)}


def values_of(sizing):
    """The named variables of an existing sizing."""
    return topologies.get_topology(sizing["cell"]).values_of(sizing)


def predict(spec, sizing, corner, residual_v, rows):
    """The model's figure of each named row at one corner, in the row's unit; also the
    phase figures (ps) that the split must hold: A and C of the later side, and reset."""
    found = {}
    model = spec.topology.MODEL
    process, temp, vdd = corner.process, corner.temp, corner.vdd
    if "delay" in rows:
        found["delay"] = model.timing(sizing, process, temp, vdd, spec.vcm, spec.input_delay,
                                      spec.cload)["delay"] / 1e-12
    if {"decision", "evaluate", "window"} & set(rows):
        decision = model.timing(sizing, process, temp, vdd, spec.vcm, 1e-3, spec.cload)
        found["decision"] = decision["decision"] / 1e-12
        found["evaluate"] = decision["evaluate_need"] / 1e-12
    if {"offset_sigma", "offset_3sigma"} & set(rows):
        residual = residual_at(spec, residual_v, corner.name)
        try:
            sigma, _ = model.offset_sigma(sizing, process, temp, vdd, spec.vcm, spec.cload, residual)
        except model.ModelError:
            # a race that does not fire has no offset to refer
            sigma = math.inf
        found["offset_sigma"] = sigma / 1e-3
        found["offset_3sigma"] = 3 * sigma / 1e-3
    if "area" in rows:
        found["area"] = model.area(sizing)
    if "energy" in rows:
        on_time = topologies.on_time_ns(spec.topology, sizing["clock"]) * 1e-9
        found["energy"] = model.energy(sizing, process, temp, vdd, spec.vcm, spec.cload, on_time) / 1e-15
    if "reset" in rows:
        level = SETTLED_LEVEL if spec.topology.RESET_LEVEL == "high" else 1 - SETTLED_LEVEL
        found["reset"] = model.reset_time(sizing, process, temp, vdd, spec.cload, level=level) / 1e-12
    if "kickback" in rows:
        found["kickback"] = model.kickback(sizing, process, temp, vdd, spec.vcm, spec.ccolumn,
                                           spec.cload) / 1e-3
    return found


def residual_at(spec, residual_v, corner_name):
    """The measured offset residual (V) at one corner. residual_v is one number for every
    corner, or a mapping by corner name whose typical entry stands for the corners that it
    does not name."""
    if isinstance(residual_v, dict):
        return residual_v.get(corner_name, residual_v[spec.corners[0].name])
    return residual_v


def row(spec, name):
    for item in spec.rows:
        if item.name == name:
            return item
    raise KeyError(name)


def limit(spec, name, corner=None):
    """The bound a figure must stay under, less the spec's margin; offset_3sigma is held
    by its size. A row judged on mismatch samples keeps the one-sided 95% confidence of
    a sigma drawn from that many samples in hand where that is more than the margin,
    because another draw of the same count can land that much higher (19% for 40). At a
    mismatch corner other than the typical one the count is the spec's mismatch_samples,
    which sign-off draws there."""
    item = row(spec, name)
    bound = item.max * (1 - spec.margin)
    if item.samples:
        samples = item.samples
        if corner is not None and corner != spec.corners[0].name and spec.mismatch_samples:
            samples = spec.mismatch_samples
        bound = min(bound, item.max / sigma_confidence(samples))
    return bound


def sigma_confidence(samples):
    """Upper one-sided 95% bound of a sampled sigma over the sampled value, to first order."""
    return 1 + CONFIDENCE_Z / math.sqrt(2 * (samples - 1))


def slacks(problem, sizing, held=None):
    """Every constraint as a fraction of its bound, positive where it is met, with the
    names that go with them; infinite figures count as far over. held may bring the
    model's figures at each held corner, worked out already."""
    spec = problem.spec
    names, values = [], []
    clock = sizing["clock"]
    window = topologies.window_ns(spec.topology, clock) * 1000
    period = clock["period_ns"] * 1000
    for corner_name, rows in problem.held.items():
        if held is None:
            figures = predict(spec, sizing, spec.corner(corner_name), problem.residual_v, rows)
        else:
            figures = held[corner_name]
        for name in rows:
            # phase figures are scaled by the period, so that a phase squeezed to nothing
            # still gives a negative slack
            scale = period
            if name in MODEL_ROWS:
                bound = scale = limit(spec, name, corner_name)
                figure = figures[name] * problem.correction(name, corner_name)
            elif name == "evaluate":
                bound, figure = clock["evaluate_ns"] * 1000 * (1 - spec.margin), figures["evaluate"]
            elif name == "window":
                bound = window * (1 - spec.margin)
                figure = figures["decision"] * problem.correction("decision", corner_name)
            elif name == "reset":
                bound = clock["reset_ns"] * 1000 * (1 - spec.margin)
                figure = figures["reset"] * problem.correction("reset")
            else:
                continue
            names.append(f"{name}@{corner_name}")
            met = (bound - figure) / scale - problem.reserve
            values.append(met if math.isfinite(figure) else -10.0)
    for name, value in spec.topology.conditions(sizing):
        names.append(name)
        values.append(value - problem.reserve)
    return names, np.array(values)


def objective(problem, sizing, figures=None, stretch=None):
    """Energy at its worst corner and area, each over its limit, and the stretch rows'
    shortfalls, weighted."""
    spec = problem.spec
    if figures is None:
        figures = predict(spec, sizing, spec.corner(problem.energy_corner), problem.residual_v,
                          ("energy", "area"))
    if stretch is None:
        stretch = {name: predict(spec, sizing, spec.corner(name), problem.residual_v, rows)
                   for name, rows in problem.stretch.items()}
    missed = shortfalls(problem, sizing, figures, stretch)
    return (figures["energy"] / row(spec, "energy").max + figures["area"] / row(spec, "area").max
            + STRETCH_WEIGHT * sum(missed.values()))


# a figure that the model cannot reach at all counts as this many times its bound
UNREACHED = 3.0


def shortfalls(problem, sizing, energy_figures, stretch):
    """How far each stretch row misses its bound less the margin, as a fraction of that
    bound; zero where it is met."""
    spec = problem.spec
    keep = 1 - spec.margin

    def over(figure, bound):
        if not math.isfinite(figure):
            return UNREACHED
        return min(max(figure / bound - 1.0, 0.0), UNREACHED)

    missed = {f"energy@{problem.energy_corner}": over(energy_figures["energy"], row(spec, "energy").max * keep)}
    for corner_name, figures in stretch.items():
        if "kickback" in figures:
            missed[f"kickback@{corner_name}"] = over(figures["kickback"], row(spec, "kickback").max * keep)
    return missed


def stretch_plan(spec, picks):
    """The corner at which the cost weighs the kickback. The vcm_range row is left out:
    the model finds no decision at Vcm 0.7 V at the cold 1.62 V corners anywhere in the
    ranges, and its pull took the solve to a long evaluate phase, a 6 um input nMOS and
    small I2, I4 and I6, where 40 samples gave 8.1 mV of offset sigma against the model's
    5.0 mV (sizing runs of 2026-12-26)."""
    return {picks["kickback"][0]: ["kickback"]}


def _to_unit(values, variables):
    return np.array([(math.log(values[name]) - math.log(low)) / (math.log(high) - math.log(low))
                     for name, low, high in variables])


def _from_unit(x, variables):
    x = np.clip(x, 0.0, 1.0)
    # clamped, because the exponential can land a rounding step past the range's end
    return {name: min(max(math.exp(math.log(low) + float(value) * (math.log(high) - math.log(low))), low), high)
            for value, (name, low, high) in zip(x, variables)}


def worst_corners(spec, sizing, residual_v, corrections, count=WORST_CORNERS, observed=None):
    """For each row the model can judge, the corners where it comes closest to its bound,
    worst first, with the model's figures at every corner. The ranking takes each corner's
    observed ratio to ngspice where there is one, and the row's factor elsewhere."""
    observed = observed or {}
    table = {}
    for corner in spec.corners:
        table[corner.name] = predict(spec, sizing, corner, residual_v,
                                     ("delay", "decision", "energy", "reset", "area", "kickback"))
    for corner_name in spec.mismatch_corners:
        table[corner_name].update(predict(spec, sizing, spec.corner(corner_name), residual_v, MISMATCH_ROWS))
    picks = {}
    for name in ("delay", "decision", "energy", "reset", "kickback", *MISMATCH_ROWS):
        def corrected(corner):
            return table[corner][name] * observed.get((name, corner), corrections.get(name, 1.0))

        candidates = spec.mismatch_corners if name in MISMATCH_ROWS else table
        ranked = sorted(candidates, key=lambda corner: -corrected(corner))
        picks[name] = ranked[:count]
    return picks, table


def corner_plan(picks):
    """The rows to hold at each corner during a solve, and the energy's corner."""
    plan = {}
    for name, corners in picks.items():
        if name in ("energy", "kickback"):
            continue
        for corner in corners:
            rows = plan.setdefault(corner, [])
            extra = {"delay": ["delay"], "decision": ["decision", "window", "evaluate"],
                     "reset": ["reset"]}.get(name, [name])
            rows.extend(item for item in extra if item not in rows)
    first = next(iter(plan))
    plan[first].append("area")
    return plan, picks["energy"][0]


_WORKER_SPEC = {}


def _start_worker(spec_path):
    from lapse.spec import load_spec
    _WORKER_SPEC["spec"] = load_spec(spec_path)


def _predict_task(task):
    corner_name, rows, sizing, residual_v = task
    spec = _WORKER_SPEC["spec"]
    return predict(spec, sizing, spec.corner(corner_name), residual_v, rows)


def model_pool(spec, tasks):
    """Worker processes for the corners of one solve; each loads the spec once, because a
    Spec holds its kit module and does not pickle."""
    count = max(1, min(tasks, len(os.sched_getaffinity(0))))
    return ProcessPoolExecutor(max_workers=count, mp_context=multiprocessing.get_context("fork"),
                               initializer=_start_worker, initargs=(str(spec.path),))


class _Evaluator:
    """Figures of the last point asked for, so that the objective and the constraints of
    one step share one model evaluation; the corners are worked out in parallel when a
    pool is given."""

    def __init__(self, problem, pool=None):
        self.problem = problem
        self.pool = pool
        self.key = None
        self.count = 0
        # the cheapest point seen that held every condition, and its cost
        self.best = None
        self.best_cost = math.inf

    def _figures(self, sizing):
        problem = self.problem
        held_count = len(problem.held)
        tasks = [(name, tuple(rows), sizing, problem.residual_v) for name, rows in problem.held.items()]
        tasks.append((problem.energy_corner, ("energy", "area"), sizing, problem.residual_v))
        tasks += [(name, tuple(rows), sizing, problem.residual_v) for name, rows in problem.stretch.items()]
        if self.pool is None:
            spec = problem.spec
            results = [predict(spec, sizing, spec.corner(name), residual, rows)
                       for name, rows, _, residual in tasks]
        else:
            results = list(self.pool.map(_predict_task, tasks))
        held = {task[0]: figures for task, figures in zip(tasks[:held_count], results[:held_count])}
        stretch = {task[0]: figures for task, figures in zip(tasks[held_count + 1:], results[held_count + 1:])}
        return held, results[held_count], stretch

    def _update(self, x):
        key = tuple(np.round(x, 12))
        if key != self.key:
            self.key = key
            spec = self.problem.spec
            sizing = build_sizing(_from_unit(x, spec.topology.VARIABLES), spec, snap=False)
            held, energy, stretch = self._figures(sizing)
            self.names, self.slack = slacks(self.problem, sizing, held)
            self.cost = objective(self.problem, sizing, energy, stretch)
            self.count += 1
            if self.slack.min() >= 0 and self.cost < self.best_cost:
                self.best, self.best_cost = np.array(x, dtype=float), self.cost

    def cost_of(self, x):
        self._update(x)
        return self.cost

    def slack_of(self, x):
        self._update(x)
        return self.slack


def _first_point(evaluator, start, bounds):
    """The best of start and a fixed Sobol set over the bounds: the cheapest point that
    holds every row, or else the one that comes closest. COBYLA started far from the
    offset bound stalls before it gets there."""
    low, high = np.array(bounds).T
    sobol = qmc.Sobol(len(start), scramble=False).random(SEARCH_POINTS)[1:]
    points = [start, *(low + sobol * (high - low))]

    def rank(x):
        slack = evaluator.slack_of(x)
        return (0, evaluator.cost_of(x)) if slack.min() >= 0 else (1, -float(slack.min()))

    return min(points, key=rank)


def reach_bounds(start, reach, variables):
    """Bounds in the solver's unit space: the whole range, or within a factor reach of
    start for each variable."""
    if reach is None:
        return [(0.0, 1.0)] * len(variables)
    return [(max(0.0, value - math.log(reach) / math.log(high / low)),
             min(1.0, value + math.log(reach) / math.log(high / low)))
            for value, (_, low, high) in zip(start, variables)]


def solve(problem, start_values, evaluations=SOLVE_EVALUATIONS, reach=None):
    """The sizing that meets the held rows at least cost, from start_values, on the grid.
    With reach, each variable stays within that factor of its start, where the ratios
    that ngspice showed at the start still hold."""
    variables = problem.spec.topology.VARIABLES
    start = np.clip(_to_unit(start_values, variables), 0.0, 1.0)
    bounds = reach_bounds(start, reach, variables)
    with model_pool(problem.spec, len(problem.held) + 1 + len(problem.stretch)) as pool:
        evaluator = _Evaluator(problem, pool)
        start = _first_point(evaluator, start, bounds)
        if evaluator.slack_of(start).min() < 0:
            # reach the held rows first, a little inside them, then lower the cost
            def shortfall(x):
                return float(np.sum(np.minimum(evaluator.slack_of(x) - FEASIBLE_INSIDE, 0.0) ** 2))

            start = minimize(shortfall, start, method="COBYLA", bounds=bounds,
                             options={"maxiter": evaluations, "rhobeg": 0.1, "tol": 1e-4,
                                      "f_target": 1e-12}).x
        result = minimize(evaluator.cost_of, start, method="COBYLA", bounds=bounds,
                          constraints=[{"type": "ineq", "fun": evaluator.slack_of}],
                          options={"maxiter": evaluations, "rhobeg": 0.1, "tol": 1e-4, "catol": 1e-4})
        # COBYLA can end outside the conditions when the stretch rows' shortfalls pull the
        # cost hard; the cheapest point that held them all then stands
        found = result.x
        if evaluator.slack_of(found).min() < 0 and evaluator.best is not None:
            found = evaluator.best
    return build_sizing(_from_unit(found, variables), problem.spec), evaluator.count


def solve_on_grid(problem, start_values, evaluations=SOLVE_EVALUATIONS, attempts=REPAIRS, reach=None):
    """solve, then again with more reserve while the snapped sizing misses a held row.
    Returns the sizing, the model evaluations spent and the slack left."""
    spent = 0
    reserve = problem.reserve
    start = dict(start_values)
    for _ in range(attempts):
        trial = dataclasses.replace(problem, reserve=reserve)
        found, count = solve(trial, start, evaluations, reach)
        spent += count
        names, slack = slacks(problem, found)
        if slack.min() >= 0:
            return found, spent, dict(zip(names, slack))
        reserve += -float(slack.min()) + RESERVE_STEP
        start = values_of(found)
    raise SizingFailed(
        "the model finds no sizing that holds every row: "
        + ", ".join(f"{name} {value:+.3f}" for name, value in zip(names, slack) if value < 0))
