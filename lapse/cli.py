"""The lapse command."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from lapse import benches, model, refine, render, topologies
from lapse import sizing as sizer
from lapse.design import SizingError, check_sizing, load_sizing, topology_of
from lapse.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
MEASURED = "measured.json"
LAYOUT_FACTORS = "layout_factor.json"


class FigureError(ValueError):
    pass


def read_measured(path):
    """The measured terms that the model carries beside a sizing (offset residual)."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"{path}: cannot read the measured terms ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None
    value = data.get("offset_residual_mV") if isinstance(data, dict) else None
    values = value.values() if isinstance(value, dict) and value else [value]
    for item in values:
        if not isinstance(item, (int, float)) or isinstance(item, bool) or not item >= 0:
            raise FigureError(f"{path}: offset_residual_mV must be a number of at least 0, "
                              "or a mapping of such numbers by corner")
    return data


def residual_volts(measured, spec):
    """The offset residual in V: one number, or a mapping by corner name whose first entry
    (the typical corner where it was measured) stands for every corner that it does not
    name, the spec's typical corner among them when the spec names its corners otherwise."""
    value = measured["offset_residual_mV"]
    if not isinstance(value, dict):
        return value * 1e-3
    first = next(iter(value.values()))
    return {spec.corners[0].name: first * 1e-3, **{name: item * 1e-3 for name, item in value.items()}}


def read_simulated(path):
    """Latest ngspice figures from a sign-off values.csv, keyed by row and corner."""
    figures = {}
    path = Path(path)
    if not path.exists():
        return figures
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FigureError(f"{path}: expected the columns row, where and value")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{path}: line {number}: value '{line['value']}' is not a number") from None
            corner = (line["where"] or "").split(" ")[0]
            figures[line["row"], corner] = value
    return figures


def predict(spec, sizing, residual_v, corner):
    """The model's figure for every row at one corner, in each row's unit."""
    vdd, process, temp = corner.vdd, corner.process, corner.temp
    model = spec.topology.MODEL
    figures = {}

    delay = model.timing(sizing, process, temp, vdd, spec.vcm, spec.input_delay, spec.cload)
    figures["delay"] = delay["delay"] / 1e-12
    decision = model.timing(sizing, process, temp, vdd, spec.vcm, 1e-3, spec.cload)
    figures["decision"] = decision["decision"] / 1e-12

    sigma, _ = model.offset_sigma(sizing, process, temp, vdd, spec.vcm, spec.cload,
                                  sizer.residual_at(spec, residual_v, corner.name))
    figures["offset_sigma"] = sigma / 1e-3
    figures["offset_3sigma"] = 3 * sigma / 1e-3

    figures["area"] = model.area(sizing)
    figures["kickback"] = model.kickback(sizing, process, temp, vdd, spec.vcm, spec.ccolumn) / 1e-3
    on_time = topologies.on_time_ns(spec.topology, sizing["clock"]) * 1e-9
    figures["energy"] = model.energy(sizing, process, temp, vdd, spec.vcm, spec.cload, on_time) / 1e-15
    worst = max(model.timing(sizing, process, temp, vdd, vcm, 1e-3, spec.cload)["decision"]
                for vcm in spec.vcm_range)
    figures["vcm_range"] = worst / 1e-12
    return figures


def _number(value):
    if value is None:
        return "-"
    if isinstance(value, float) and math.isinf(value):
        return "none"
    return f"{value:.1f}"


def model_table(spec, sizing, residual_v, simulated):
    lines = ["| row | corner | model | ngspice | limit |", "|---|---|---|---|---|"]
    per_corner = {corner.name: predict(spec, sizing, residual_v, corner) for corner in spec.corners}
    for row in spec.rows:
        limit = " ".join(part for part in (
            f"min {row.min:g}" if row.min is not None else "",
            f"max {row.max:g}" if row.max is not None else "") if part) + f" {row.unit}"
        for corner in spec.corners:
            figure = per_corner[corner.name].get(row.name)
            measured = simulated.get((row.name, corner.name))
            lines.append(f"| {row.name} | {corner.name} | {_number(figure)} | {_number(measured)} | {limit} |")
    return "\n".join(lines)


def sizing_table(sizing):
    topology = topology_of(sizing)
    names = {"nmos": "nMOS", "pmos": "pMOS", "nmos_clk": "clock nMOS", "nmos_in": "input nMOS",
             "pmos_clk": "clock pMOS", "pmos_in": "input pMOS"}
    partner = {first: second for first, second in topology.PAIRS}
    seconds = set(partner.values())
    heading = "gates" if topology.CELLS else "devices"
    lines = [f"| {heading} | device | W / L (um), fingers |", "|---|---|---|"]
    for unit in topology.UNITS:
        if unit in seconds:
            continue
        label = f"{unit}, {partner[unit]}" if unit in partner else unit
        entry = sizing[topology.SECTION][unit]
        if topology.device_keys(unit) is None:
            entries = {topology.device_kind(unit): entry}
        else:
            entries = entry
        for key, size in entries.items():
            lines.append(f"| {label} | {names[key]} | {size['w']:g} / {size['l']:g}, {size['nf']} |")
    clock = sizing["clock"]
    lines.append("")
    lines.append("| " + " | ".join((*topology.PHASES, "period")) + " |")
    lines.append("|" + "---|" * (len(topology.PHASES) + 1))
    lines.append(" | ".join(["", *(f"{clock[key] * 1000:g} ps" for key in
                                  (*(f"{phase}_ns" for phase in topology.PHASES), "period_ns")), ""]).strip())
    return "\n".join(lines)


def size_table(spec, sizing, residual_v, outcome, layout_run, schematic_run):
    """Every row at every locked corner: the model, the corrected model, ngspice on the
    schematic and that figure times the layout factor, beside the limit."""
    lines = ["| row | corner | model | corrected | ngspice | with layout | limit |",
             "|---|---|---|---|---|---|---|"]
    offset = outcome.offset or {}
    simulated = {(row_name, corner): found[figure] for corner, found in offset.items()
                 for row_name, figure in (("offset_sigma", "sigma"), ("offset_3sigma", "bound"))}
    per_corner = {corner.name: predict(spec, sizing, residual_v, corner) for corner in spec.corners}
    for row in spec.rows:
        limit = " ".join(part for part in (
            f"min {row.min:g}" if row.min is not None else "",
            f"max {row.max:g}" if row.max is not None else "") if part) + f" {row.unit}"
        corners = [spec.corner(name) for name in spec.mismatch_corners] if row.samples else spec.corners
        for corner in corners:
            figure = per_corner[corner.name].get(row.name)
            if row.samples:
                factor = outcome.observed.get((row.name, corner.name), outcome.corrections.get(row.name))
            else:
                factor = outcome.corrections.get(row.name)
            corrected = figure * factor if figure is not None and factor is not None else None
            if row.name in refine.FIGURES:
                measured = schematic_run.get(row.name, {}).get(corner.name)
                laid = layout_run.get(row.name, {}).get(corner.name)
            elif (row.name, corner.name) in simulated:
                measured = laid = simulated[row.name, corner.name]
            else:
                measured = laid = None
            if row.name in refine.LAYOUT_ROWS and laid is not None:
                laid_text = _number(laid)
            else:
                laid_text = "-"
            lines.append(f"| {row.name} | {corner.name} | {_number(figure)} | {_number(corrected)} | "
                         f"{_number(measured)} | {laid_text} | {limit} |")
    return "\n".join(lines)


def size(arguments):
    spec = load_spec(arguments.spec)
    topology = spec.topology
    inputs = ROOT / "designs" / topology.NAME
    design = Path(arguments.out or inputs)
    work = Path(arguments.work)
    measured = read_measured(arguments.measured or inputs / MEASURED)
    residual_v = residual_volts(measured, spec)
    # The factors belong to the kit and topology that they were measured on, at the
    # corners of its own specification, and are looked up by process, temperature and
    # supply, so that a specification with corners of its own sizes on them.
    if topology.HAS_LAYOUT:
        factor_path = arguments.layout_factors or inputs / LAYOUT_FACTORS
        measured_spec = load_spec(ROOT / topology.FACTOR_SPEC)
        factors = refine.read_layout_factors(factor_path, measured_spec)
        layout, outside = refine.look_up_factors(factors, measured_spec, spec)
        factor_note = (f"layout factors: from {benches.shown_path(factor_path)}, "
                       f"measured at the corners of {topology.FACTOR_SPEC}"
                       + (f"; outside their span of temperature or supply: {', '.join(outside)}" if outside else ""))
    else:
        layout = None
        factor_note = f"layout factors: none, the {topology.NAME} has no layout, so these are schematic figures"
    start = sizer.build_sizing(topology.start_values(spec), spec)

    bar = _progress()
    outcome = refine.refine(spec, start, work, residual_v, layout=layout, rounds=arguments.rounds,
                            worker_count=arguments.workers, report=_round_line, progress=bar)
    layout_run, schematic_run = outcome.final["with_layout"], outcome.final["schematic"]
    runs = outcome.runs

    sizing = dict(origin=f"generated by lapse size {benches.shown_path(spec.path)} (lapse/sizing.py, lapse/refine.py); do not edit",
                  **outcome.sizing)
    check_sizing(sizing, spec.kit, "lapse size")
    design.mkdir(parents=True, exist_ok=True)
    (design / "sizing.json").write_text(_sizing_json(sizing))
    render.render(design / "sizing.json", design)
    benches.render_benches(sizing["clock"], _bench_folder(arguments, design / "benches", topology),
                           benches.banner_for(design / "sizing.json"), topology=topology)

    failing = [f"{row} at {corner}" for row in ("delay", "decision") for corner, value in layout_run[row].items()
               if value > sizer.row(spec, row).max]
    failing += [f"reset at {corner}" for corner, value in layout_run["reset"].items()
                if refine.reset_slack(topology, value, refine.RESET_LEVEL_PCT) < 0]
    offset = outcome.offset
    if offset is None:
        failing.append("offset_sigma and offset_3sigma not run, since the corners were not met")
    else:
        failing += [f"{row} at {corner}" for corner, found in offset.items() for row, value in
                    (("offset_sigma", found["sigma"]), ("offset_3sigma", found["bound"]))
                    if value > sizer.row(spec, row).max]
    lines = [f"# lapse size {benches.shown_path(spec.path)}", "", sizing_table(sizing), "",
             size_table(spec, sizing, residual_v, outcome, layout_run, schematic_run), "",
             f"ngspice runs: {runs} in {len(outcome.rounds)} rounds, of which {outcome.transients} are "
             f"transient analyses and {outcome.runs - outcome.transients} operating points that check "
             f"the kit's models; model evaluations: {outcome.evaluations}",
             "corrections: " + ", ".join(f"{name} {value:.3f}" for name, value in sorted(outcome.corrections.items())),
             "rounds met every binding row with the margin: " + ("yes" if outcome.met else "no"),
             *([f"refinement stopped after round {len(outcome.rounds)}: {outcome.rounds[-1]['stopped']}"]
               if "stopped" in outcome.rounds[-1] else []),
             "binding rows missed at a locked corner: " + (", ".join(failing) if failing else "none"),
             factor_note]
    text = "\n".join(lines) + "\n"
    work.mkdir(parents=True, exist_ok=True)
    (work / "report.md").write_text(text)
    (work / "rounds.json").write_text(json.dumps(
        {"rounds": outcome.rounds, "runs": runs, "transients": outcome.transients,
         "evaluations": outcome.evaluations,
         "final": outcome.final}, indent=1, default=str) + "\n")
    print(text)
    return 0


def start(arguments):
    """The sizing that the topology's solve starts from and the benches at its clock,
    written where lapse size would."""
    spec = load_spec(arguments.spec)
    topology = spec.topology
    path = Path(arguments.out or ROOT / "designs" / topology.NAME / "sizing.json")
    if path.exists():
        origin = json.loads(path.read_text()).get("origin", "")
        if origin.startswith("generated by lapse size"):
            raise FigureError(f"{path} was written by lapse size; give another --out")
    sizing = dict(origin=f"generated by lapse start {benches.shown_path(spec.path)} from the hand sizing "
                         f"in {topology.START_SOURCE}; do not edit",
                  **sizer.build_sizing(topology.start_values(spec), spec))
    check_sizing(sizing, spec.kit, "lapse start")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(_sizing_json(sizing))
    print(f"wrote {benches.shown_path(path)}")
    for written in benches.render_benches(sizing["clock"], _bench_folder(arguments, path.parent / "benches", topology),
                                          benches.banner_for(path), topology=topology):
        print(f"wrote {benches.shown_path(written)}")
    return 0


def _bench_folder(arguments, beside, topology):
    """--benches, or beside a design written with --out, or else the topology's bench
    folder, so that a design written elsewhere never rewrites the committed decks."""
    if arguments.benches:
        return Path(arguments.benches)
    return beside if arguments.out else ROOT / topology.BENCH_FOLDER


def _sizing_json(sizing):
    """The sizing file in the layout of the committed ones: one line for each gate or device."""
    section = topology_of(sizing).SECTION
    units = ",\n".join(f'    "{name}": {json.dumps(unit)}' for name, unit in sizing[section].items())
    clock = json.dumps(sizing["clock"], indent=2).replace("\n", "\n  ")
    return (f'{{\n  "origin": {json.dumps(sizing["origin"])},\n  "cell": {json.dumps(sizing["cell"])},\n'
            f'  "grid_um": {sizing["grid_um"]},\n  "clock": {clock},\n  "{section}": {{\n{units}\n  }}\n}}\n')


def _round_line(record):
    worst = min(record["slack"].items(), key=lambda item: item[1])
    offset = record["offset"]
    text = f"round {record['round']}: tightest {worst[0]} ({worst[1]:+.1f})"
    for corner, found in (offset or {}).items():
        text += f", offset at {corner}: sigma {found['sigma']:.2f} mV, 3-sigma bound {found['bound']:.2f} mV"
    print(text + (", every row met" if record["met"] else ""), file=sys.stderr)


def _progress():
    try:
        from tqdm import tqdm
    except ImportError:
        return None
    bar = tqdm(desc="ngspice runs", unit="run", file=sys.stderr, disable=None)
    return lambda name: bar.update(1)


def layout_factor(arguments):
    spec = load_spec(arguments.spec)
    sizing = load_sizing(arguments.sizing)
    extracted = refine.read_extracted(arguments.values)
    factors, schematic, runs = refine.layout_factors(spec, sizing, extracted, arguments.work,
                                                    arguments.workers, _progress())
    data = {"origin": f"generated by lapse layout-factor from {arguments.origin}: the extracted figure over the "
                      f"schematic one at each corner, for {benches.shown_path(arguments.sizing)}; do not edit",
            "factors": factors, "schematic": schematic, "extracted": extracted}
    Path(arguments.out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {arguments.out} from {runs} ngspice runs")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lapse")
    commands = parser.add_subparsers(dest="command", required=True)
    size_parser = commands.add_parser("size", help="size the comparator on the model and refine it on ngspice")
    size_parser.add_argument("spec")
    size_parser.add_argument("--out", help="design folder for sizing.json, schematics and symbols "
                                           "(default: designs/TOPOLOGY)")
    size_parser.add_argument("--benches", help="folder for the benches (default: the topology's bench "
                                               "folder, or OUT/benches with --out)")
    size_parser.add_argument("--work", default=str(ROOT / "build/size"), help="folder for the ngspice runs")
    size_parser.add_argument("--measured", help="measured terms (default: designs/TOPOLOGY/measured.json)")
    size_parser.add_argument("--layout-factors", help="extracted over schematic figures "
                                                      "(default: designs/TOPOLOGY/layout_factor.json)")
    size_parser.add_argument("--rounds", type=int, default=refine.ROUNDS)
    size_parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores)")
    start_parser = commands.add_parser("start", help="write the hand sizing that the solve starts from")
    start_parser.add_argument("spec")
    start_parser.add_argument("--out", help="sizing file (default: designs/TOPOLOGY/sizing.json)")
    start_parser.add_argument("--benches", help="folder for the benches (default: the topology's bench "
                                                "folder, or beside the sizing file with --out)")
    factor_parser = commands.add_parser("layout-factor", help="extracted over schematic figures of a signed-off sizing")
    factor_parser.add_argument("spec")
    factor_parser.add_argument("sizing")
    factor_parser.add_argument("values", help="the sign-off values.csv of that sizing's layout")
    factor_parser.add_argument("--origin", required=True, help="the sign-off run the values come from")
    factor_parser.add_argument("--out", required=True)
    factor_parser.add_argument("--work", default=str(ROOT / "build/layout_factor"))
    factor_parser.add_argument("--workers", type=int)
    predict_parser = commands.add_parser("model", help="predict every row at every locked corner")
    predict_parser.add_argument("spec")
    predict_parser.add_argument("sizing")
    predict_parser.add_argument("--measured", help="measured terms (default: measured.json beside the sizing)")
    predict_parser.add_argument("--simulated", help="a sign-off values.csv with the latest ngspice figures "
                                                     "(default: the last sign-off run of the topology)")
    arguments = parser.parse_args(argv)

    if arguments.command in ("size", "start", "layout-factor"):
        command = {"size": size, "start": start, "layout-factor": layout_factor}[arguments.command]
        try:
            return command(arguments)
        except (SpecError, SizingError, FigureError, model.ModelError, refine.RunFailed,
                sizer.SizingFailed, ValueError, OSError) as error:
            print(f"lapse: {error}", file=sys.stderr)
            return 1

    try:
        spec = load_spec(arguments.spec)
        sizing = load_sizing(arguments.sizing)
        if topology_of(sizing) is not spec.topology:
            raise FigureError(f"{arguments.sizing} sizes a {sizing['cell']}, but {arguments.spec} "
                              f"specifies a {spec.topology.NAME}")
        measured = read_measured(arguments.measured or Path(arguments.sizing).parent / MEASURED)
        simulated = read_simulated(arguments.simulated or
                                   ROOT / "build/signoff" / spec.topology.NAME / "spec/values.csv")
        table = model_table(spec, sizing, residual_volts(measured, spec), simulated)
    except (SpecError, SizingError, FigureError, model.ModelError, ValueError) as error:
        print(f"lapse: {error}", file=sys.stderr)
        return 1
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
