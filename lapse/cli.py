"""The lapse command."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from lapse import model
from lapse.design import SizingError, load_sizing
from lapse.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
MEASURED = "measured.json"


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
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value >= 0:
        raise FigureError(f"{path}: offset_residual_mV must be a number of at least 0")
    return data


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
    phases = spec.phases
    figures = {}

    delay = model.timing(sizing, process, temp, vdd, spec.vcm, spec.input_delay, spec.cload)
    figures["delay"] = delay["delay"] / 1e-12
    decision = model.timing(sizing, process, temp, vdd, spec.vcm, 1e-3, spec.cload)
    figures["decision"] = decision["decision"] / 1e-12

    sigma, _ = model.offset_sigma(sizing, process, temp, vdd, spec.vcm, spec.cload, residual_v)
    figures["offset_sigma"] = sigma / 1e-3
    figures["offset_3sigma"] = 3 * sigma / 1e-3

    figures["area"] = model.area(sizing)
    figures["kickback"] = model.kickback(sizing, process, temp, vdd, spec.vcm, spec.ccolumn) / 1e-3
    on_time = phases["evaluate"] + phases["overlap"]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lapse")
    commands = parser.add_subparsers(dest="command", required=True)
    predict_parser = commands.add_parser("model", help="predict every row at every locked corner")
    predict_parser.add_argument("spec")
    predict_parser.add_argument("sizing")
    predict_parser.add_argument("--measured", help="measured terms (default: measured.json beside the sizing)")
    predict_parser.add_argument("--simulated", default=str(ROOT / "build/signoff/nand2_comparator/spec/values.csv"),
                                help="a sign-off values.csv with the latest ngspice figures")
    arguments = parser.parse_args(argv)

    try:
        spec = load_spec(arguments.spec)
        sizing = load_sizing(arguments.sizing)
        measured = read_measured(arguments.measured or Path(arguments.sizing).parent / MEASURED)
        simulated = read_simulated(arguments.simulated)
        table = model_table(spec, sizing, measured["offset_residual_mV"] * 1e-3, simulated)
    except (SpecError, SizingError, FigureError, model.ModelError, ValueError) as error:
        print(f"lapse: {error}", file=sys.stderr)
        return 1
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
