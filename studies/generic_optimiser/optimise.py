"""Differential evolution on ngspice at the typical corner, checked at every locked corner."""

import argparse
import json
import math
import re
import shutil
import sys
from datetime import datetime
from pathlib import Path

import numpy as np
import scipy
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from lapse import cli, model, refine
from lapse import sizing as sizer
from lapse.kit import sky130
from lapse.spec import load_spec
from lapse.topologies.nand2_comparator import VARIABLES

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SPEC = ROOT / "specs" / "nand2_comparator.yaml"
LAYOUT_FACTORS = ROOT / "designs" / "nand2_comparator" / "layout_factor.json"
WORK = ROOT / "build" / "generic_optimiser"
RESULTS = WORK / "results.json"

SEED = 1
CANDIDATES = 150
POPULATION = 15
GENERATIONS = CANDIDATES // POPULATION - 1
WORKERS = 4
SEARCH_BENCHES = ("transient", "decision")

# A miss costs a step plus ten times its size as a fraction of the bound, so that a
# candidate never buys a few fJ with a small miss. The size is capped because a bench
# that sees no decision prints a delay of 1 us, which would swamp every other term.
MISS_STEP = 1.0
MISS_WEIGHT = 10.0
MISS_CAP = 10.0
FAILED_COST = 1000.0


def bounds():
    return [(math.log(low), math.log(high)) for _, low, high in VARIABLES]


def values_of(x):
    return {name: math.exp(float(value)) for value, (name, _, _) in zip(x, VARIABLES)}


def input_pair_sigma_mv(sizing):
    device = sizing["gates"]["I0"]["nmos_in"]
    return math.sqrt(2) * sky130.vth_sigma_v("nmos", device["w"], device["l"]) / 1e-3


def failed_name(error, names):
    """The run named in a RunFailed from run_batch, or None."""
    match = re.search(r"ngspice run (\S+)", str(error))
    return match.group(1) if match and match.group(1) in names else None


def log_of(folder, name):
    """Where a run of a stopped batch ran and what it wrote, or None if it never started."""
    for place in sorted(folder.glob("worker*")):
        path = place / f"{name}.spice"
        if path.exists():
            text = "".join(item.read_text(errors="replace")
                           for item in (path.with_suffix(suffix) for suffix in (".log", ".fail", ".exe.log"))
                           if item.exists())
            return place, text
    return None


def cause(text):
    """The first fatal line of a log, which names the model parameter that stopped the run."""
    return next((line.strip() for line in text.splitlines() if line.startswith("Fatal")), "")


def shown(text):
    return text.replace(f"{ROOT}/", "")


def run_decks(decks, folder, worker_count):
    """Run every deck, going on past failed runs. run_batch stops a batch at its first
    failed run and raises that one alone, so we sort the runs of a stopped batch by
    their logs: a finished run is read back, any other run that started has failed too,
    and the rest go to a new batch. Returns the figures by name and the error by name."""
    results, failures = {}, {}
    remaining = dict(decks)
    attempt = 0
    while remaining:
        attempt += 1
        place = folder / f"batch{attempt}"
        finished = []
        try:
            results.update(refine.run_batch(remaining, place, worker_count, finished.append))
        except refine.RunFailed as error:
            name = failed_name(error, remaining)
            if name is None:
                raise
            found = log_of(place, name)
            failures[name] = shown("\n".join(part for part in (found and cause(found[1]), str(error)) if part))
            for other in remaining:
                found = log_of(place, other)
                if other == name or found is None:
                    continue
                where, text = found
                if other in finished:
                    results[other] = refine.read_figures(text, remaining[other][1], f"ngspice run {other} in {where}")
                else:
                    try:
                        refine.read_figures(text, remaining[other][1], f"ngspice run {other} in {where}")
                        message = f"ngspice run {other} in {where} failed with its figures printed"
                    except refine.RunFailed as other_error:
                        message = str(other_error)
                    failures[other] = shown("\n".join(part for part in (cause(text), message) if part))
        remaining = {name: deck for name, deck in remaining.items()
                     if name not in results and name not in failures}
    return results, failures


class Search:
    """Candidates of the search, each judged on its own two runs at the typical corner."""

    def __init__(self, spec, layout, folder, worker_count):
        self.spec = spec
        self.typical = spec.corners[0]
        self.factors = {row: layout[row][self.typical.name] for row in refine.LAYOUT_ROWS}
        self.folder = folder
        self.worker_count = worker_count
        self.records = []
        self.costs = {}
        self.seen = {}
        self.sizings = {}
        self.runs = 0
        self.failed_runs = 0
        self.generation = 0

    def map(self, function, population):
        population = [np.asarray(x, dtype=float) for x in population]
        self.evaluate(population)
        return [function(x) for x in population]

    def cost(self, x):
        return self.costs[tuple(x)]

    def evaluate(self, population):
        place = self.folder / f"generation{self.generation:02d}"
        decks, batch = {}, []
        for x in population:
            index = len(self.records)
            values = values_of(x)
            sizing = sizer.build_sizing(values, self.spec)
            record = {"candidate": index, "generation": self.generation,
                      "values": {name: round(value, 4) for name, value in values.items()},
                      "on_grid": sizer.values_of(sizing), "area_um2": model.area(sizing),
                      "offset_sigma_estimate_mV": input_pair_sigma_mv(sizing)}
            self.records.append(record)
            batch.append((x, record, sizing))

            # a sizing that snaps onto one already run is not run again
            key = json.dumps(sizing, sort_keys=True)
            if key in self.seen:
                record["same_as"] = self.seen[key]
                continue
            self.seen[key] = index

            name = f"c{index:03d}"
            try:
                path = refine.netlist(sizing, place / name)
                own = {f"{name}_{bench}": (refine.deck(refine.Job(f"{name}_{bench}", bench, self.typical),
                                                       sizing, path, self.spec),
                                           refine.BENCH_FIGURES[bench])
                       for bench in SEARCH_BENCHES}
            except (refine.RunFailed, ValueError) as error:
                # a clock with no reset phase left, for one, has no bench
                record["failure"] = f"no bench: {error}"
                continue
            decks.update(own)

        results, failures = run_decks(decks, place / "runs", self.worker_count)
        self.runs += len(results) + len(failures)
        self.failed_runs += len(failures)

        for x, record, sizing in batch:
            self.sizings[record["candidate"]] = sizing
            if "same_as" in record:
                source = self.records[record["same_as"]]
                for key in ("figures", "expected", "misses", "failure", "cost"):
                    if key in source:
                        record[key] = source[key]
            else:
                self.judge(record, results, failures)
            self.costs[tuple(x)] = record["cost"]

        best = min(self.records, key=lambda item: item["cost"])
        print(f"generation {self.generation}: best cost {best['cost']:.3f} (candidate {best['candidate']}), "
              f"{self.runs} ngspice runs, {self.failed_runs} failed", file=sys.stderr, flush=True)
        self.generation += 1

    def judge(self, record, results, failures):
        name = f"c{record['candidate']:03d}"
        if "failure" not in record:
            errors = [failures[f"{name}_{bench}"] for bench in SEARCH_BENCHES if f"{name}_{bench}" in failures]
            if errors:
                record["failure"] = errors[0][:600]
        figures = {}
        for bench in SEARCH_BENCHES:
            figures.update(results.get(f"{name}_{bench}", {}))
        record["figures"] = figures
        if "failure" in record:
            record["cost"] = FAILED_COST
            return

        expected = {"delay": figures["delay_ps"] * self.factors["delay"],
                    "decision": figures["resolve_ps"] * self.factors["decision"],
                    "offset_sigma": record["offset_sigma_estimate_mV"],
                    "area": record["area_um2"],
                    "reset": figures["reset_level_pct"]}
        misses = {}
        for row in ("delay", "decision", "offset_sigma", "area"):
            bound = sizer.limit(self.spec, row)
            if expected[row] > bound:
                misses[row] = (expected[row] - bound) / bound
        if expected["reset"] < refine.RESET_LEVEL_PCT:
            misses["reset"] = (refine.RESET_LEVEL_PCT - expected["reset"]) / refine.RESET_LEVEL_PCT
        record["expected"] = expected
        record["misses"] = misses
        record["cost"] = (figures["energy_fJ"] / sizer.row(self.spec, "energy").max
                          + record["area_um2"] / sizer.row(self.spec, "area").max
                          + sum(MISS_STEP + MISS_WEIGHT * min(size, MISS_CAP) for size in misses.values()))


def check(spec, sizing, layout, folder, worker_count):
    """The transient and decision benches at every locked corner and the mismatch
    samples at the typical corner, in one batch."""
    path = refine.netlist(sizing, folder / "netlist")
    jobs = {}
    for bench in SEARCH_BENCHES:
        for corner in spec.corners:
            jobs[f"{bench}_{corner.name}"] = refine.Job(f"{bench}_{corner.name}", bench, corner)
    for index in range(sizer.row(spec, "offset_sigma").samples):
        name = f"offset_sample{index:03d}"
        jobs[name] = refine.Job(name, "offset", spec.corners[0], refine.SAMPLE_SEED + index)
    decks = {name: (refine.deck(job, sizing, path, spec), refine.BENCH_FIGURES[job.bench])
             for name, job in jobs.items()}
    results, failures = run_decks(decks, folder / "runs", worker_count)

    # figures by corner, the layout rows scaled
    corners = {}
    for corner in spec.corners:
        transient = results.get(f"transient_{corner.name}")
        decision = results.get(f"decision_{corner.name}")
        corners[corner.name] = {
            "delay_ps": transient and transient["delay_ps"],
            "delay_with_layout_ps": transient and transient["delay_ps"] * layout["delay"][corner.name],
            "energy_fJ": transient and transient["energy_fJ"],
            "resolve_ps": decision and decision["resolve_ps"],
            "decision_with_layout_ps": decision and decision["resolve_ps"] * layout["decision"][corner.name],
            "reset_level_pct": decision and decision["reset_level_pct"],
        }
    samples = [results[name]["offset_mV"] for name in sorted(results) if name.startswith("offset_sample")]
    offset = refine.offset_statistics(samples) if len(samples) >= 2 else None
    if offset is not None:
        offset["samples"] = len(samples)

    # binding rows missed, against the limits themselves
    misses = []
    for corner_name, figures in corners.items():
        for row, key in (("delay", "delay_with_layout_ps"), ("decision", "decision_with_layout_ps")):
            limit = sizer.row(spec, row).max
            if figures[key] is None:
                misses.append({"row": row, "corner": corner_name, "value": None, "limit": limit})
            elif figures[key] > limit:
                misses.append({"row": row, "corner": corner_name, "value": figures[key], "limit": limit})
        if figures["reset_level_pct"] is None or figures["reset_level_pct"] < refine.RESET_LEVEL_PCT:
            misses.append({"row": "reset", "corner": corner_name, "value": figures["reset_level_pct"],
                           "limit": refine.RESET_LEVEL_PCT})
    typical = spec.corners[0].name
    for row, key in (("offset_sigma", "sigma"), ("offset_3sigma", "bound")):
        limit = sizer.row(spec, row).max
        value = offset and offset[key]
        if value is None or value > limit:
            misses.append({"row": row, "corner": typical, "value": value, "limit": limit})
    area = model.area(sizing)
    if area > sizer.row(spec, "area").max:
        misses.append({"row": "area", "corner": "-", "value": area, "limit": sizer.row(spec, "area").max})

    return {"runs": len(results) + len(failures), "failed_runs": failures, "area_um2": area,
            "corners": corners, "offset": offset, "misses": misses}


def report(outcome):
    """Markdown summary of the search and the check."""
    best, checked = outcome["best"], outcome["check"]
    sizing = best["sizing"]
    lines = [cli.sizing_table(sizing), ""]

    corners = checked["corners"]

    def worst(key, larger=True):
        known = {name: figures[key] for name, figures in corners.items() if figures[key] is not None}
        name = refine.worst_corner(known, larger)
        blank = len(corners) - len(known)
        return known[name], name + (f", no figure at {blank} corners" if blank else "")

    typical = outcome["typical_corner"]
    expected = best["expected"]
    offset = checked["offset"] or {}
    rows = [
        ("delay (ps, with layout)", 600, expected["delay"], *worst("delay_with_layout_ps")),
        ("decision (ps, with layout)", 1000, expected["decision"], *worst("decision_with_layout_ps")),
        ("reset level (% of VDD)", "min 99", expected["reset"], *worst("reset_level_pct", False)),
        ("offset sigma (mV)", 6, expected["offset_sigma"], offset.get("sigma"), f"{typical}, {offset.get('samples')} samples"),
        ("offset 3-sigma bound (mV)", 18, 3 * expected["offset_sigma"], offset.get("bound"), f"{typical}, {offset.get('samples')} samples"),
        ("area (um2)", 300, expected["area"], checked["area_um2"], "-"),
        ("energy (fJ, stretch)", 300, best["figures"]["energy_fJ"], *worst("energy_fJ")),
    ]
    lines += ["| row | limit | search at tt | check, worst | at |", "|---|---|---|---|---|"]
    for name, limit, searched, value, where in rows:
        figure = "-" if value is None else f"{value:.1f}"
        lines.append(f"| {name} | {limit} | {searched:.1f} | {figure} | {where} |")
    missed = {}
    for item in checked["misses"]:
        where = item["corner"] + (" (no figure)" if item["value"] is None else "")
        missed.setdefault(item["row"], []).append(where)
    searched = outcome["search"]
    lines += ["",
              f"search: {searched['runs']} ngspice runs over {len(searched['candidates'])} candidates "
              f"({searched['failed_runs']} failed runs, {searched['failed_candidates']} candidates failed, "
              f"{searched['model_errors']} of them on a model parameter check, "
              f"{searched['meeting_every_row']} meeting every row at tt with the margin); "
              f"best is candidate {best['candidate']} of generation {best['generation']}, cost {best['cost']:.3f}",
              f"check: {checked['runs']} ngspice runs ({len(checked['failed_runs'])} failed); "
              f"total {outcome['runs']} runs",
              "binding rows missed: " + ("none" if not missed else "; ".join(
                  f"{row} at {', '.join(places)}" for row, places in missed.items()))]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs (at most {WORKERS})")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the netlists and runs")
    parser.add_argument("--out", type=Path, default=RESULTS)
    arguments = parser.parse_args(argv)
    worker_count = max(1, min(arguments.workers, WORKERS))
    started = datetime.now().astimezone()

    spec = load_spec(SPEC)
    layout = refine.read_layout_factors(LAYOUT_FACTORS, spec)
    shutil.rmtree(arguments.work, ignore_errors=True)

    # search
    search = Search(spec, layout, arguments.work / "search", worker_count)
    limits = bounds()
    low, high = np.array(limits).T
    start = qmc.scale(qmc.LatinHypercube(d=len(limits), seed=SEED).random(POPULATION), low, high)
    result = differential_evolution(search.cost, limits, maxiter=GENERATIONS, init=start, seed=SEED,
                                    tol=0, polish=False, updating="deferred", workers=search.map)
    best = dict(min(search.records, key=lambda record: record["cost"]))
    best["sizing"] = search.sizings[best["candidate"]]
    print(f"search: {search.runs} ngspice runs ({search.failed_runs} failed) over "
          f"{len(search.records)} candidates, {result.nit} generations after the first", file=sys.stderr)

    # check of the best at every locked corner
    checked = check(spec, best["sizing"], layout, arguments.work / "check", worker_count)
    outcome = {
        "command": ".venv/bin/python studies/generic_optimiser/optimise.py",
        "started": started.isoformat(timespec="seconds"),
        "finished": datetime.now().astimezone().isoformat(timespec="seconds"),
        "scipy": scipy.__version__,
        "settings": {"seed": SEED, "population": POPULATION, "generations": GENERATIONS,
                     "candidates": CANDIDATES, "workers": worker_count, "strategy": "best1bin",
                     "miss_step": MISS_STEP, "miss_weight": MISS_WEIGHT, "miss_cap": MISS_CAP,
                     "failed_cost": FAILED_COST, "margin": spec.margin,
                     "layout_factors_at_tt": search.factors},
        "typical_corner": spec.corners[0].name,
        "runs": search.runs + checked["runs"],
        "search": {"runs": search.runs, "failed_runs": search.failed_runs, "message": result.message,
                   "failed_candidates": sum("failure" in record for record in search.records),
                   "model_errors": sum(record.get("failure", "").startswith("Fatal") for record in search.records),
                   "meeting_every_row": sum(record.get("misses") == {} for record in search.records),
                   "candidates": search.records},
        "best": best,
        "check": checked,
    }
    text = report(outcome)
    outcome["report"] = text
    arguments.out.write_text(json.dumps(outcome, indent=1) + "\n")
    (arguments.work / "report.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
