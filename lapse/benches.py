"""Sign-off testbenches of the comparator, written from their templates at a sized clock."""

import argparse
import math
import numbers
import sys
from pathlib import Path

import jinja2

from lapse.design import load_column, load_sizing
from lapse.kit import sky130

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"

BENCHES = ("transient", "decision", "offset", "held", "memory", "kickback")
# benches that sign-off runs on the two columns; the others drive the inputs from ideal sources
COLUMN_BENCHES = ("decision", "offset", "kickback")
MODELS = f".lib $PDK_ROOT/{sky130.MODEL_LIBRARY} tt"
NETLIST_INCLUDE = "../designs/nand2_comparator/nand2_comparator.spice"
COLUMN_FILE = ROOT / "designs/cim_column/column.json"
COLUMN_INCLUDE = "../designs/cim_column/cim_column.spice"
VDD = 1.8

# deck parameter, clock key, picoseconds per unit of the key
PHASES = (
    ("teval", "evaluate_ns", 1000),
    ("tover", "overlap_ns", 1000),
    ("thold", "hold_ns", 1000),
    ("treset", "reset_ns", 1000),
    ("tedge", "edge_ps", 1),
)

# Phases from 100 ps up print in ns (0.45n), shorter ones in ps (50p), as the decks gave
# them before they were generated.
NANOSECOND_FROM_PS = 100


def template_name(name):
    return f"benches/{name}.spice.j2"


def picoseconds(clock, key, scale):
    """A clock value as whole picoseconds; it must be positive and on the 1 ps grid."""
    unit = "ns" if scale == 1000 else "ps"
    if key not in clock:
        raise ValueError(f"clock.{key} is missing")
    value = clock[key]
    if (isinstance(value, bool) or not isinstance(value, numbers.Real)
            or not math.isfinite(value)):
        raise ValueError(f"clock.{key} must be a number in {unit}, not {value!r}")
    if value <= 0:
        raise ValueError(f"clock.{key} must be positive, not {value!r} {unit}")

    # Float noise from arithmetic on the phases (0.1 + 0.2) is let through, anything
    # coarser is an error.
    exact = value * scale
    steps = round(exact)
    if abs(exact - steps) > 1e-6:
        raise ValueError(f"clock.{key} = {value!r} {unit} is off the 1 ps grid")
    return steps


def spice_time(ps):
    if ps < NANOSECOND_FROM_PS:
        return f"{ps}p"
    whole, rest = divmod(ps, 1000)
    if rest == 0:
        return f"{whole}n"
    return f"{whole}.{rest:03d}".rstrip("0") + "n"


def clock_parameters(clock):
    """The deck's phase parameters (teval, tover, ...) as SPICE values, from a sizing's clock."""
    if not isinstance(clock, dict):
        raise ValueError(f"the clock must be an object, not {clock!r}")
    steps = {key: picoseconds(clock, key, scale) for _, key, scale in PHASES}
    period = picoseconds(clock, "period_ns", 1000)

    phases = steps["evaluate_ns"] + steps["overlap_ns"] + steps["hold_ns"] + steps["reset_ns"]
    if phases != period:
        raise ValueError(
            f"clock.period_ns = {clock['period_ns']!r} ns, but evaluate, overlap, hold and "
            f"reset add up to {spice_time(phases)}s")

    # The benches drive CLK high for teval + tover and CLKN for tover + thold, each less
    # one edge, and a pulse that is no wider than its edge is not the clock we sized.
    for pulse, width in (("CLK", steps["evaluate_ns"] + steps["overlap_ns"]),
                         ("CLKN", steps["overlap_ns"] + steps["hold_ns"])):
        if steps["edge_ps"] >= width:
            raise ValueError(
                f"clock.edge_ps = {clock['edge_ps']!r} ps leaves no high time on {pulse} "
                f"({spice_time(width)} from edge to edge)")

    return {parameter: spice_time(steps[key]) for parameter, key, _ in PHASES}


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{what} must be a number, not {value!r}")
    return f"{value:g}"


def _line(text, what):
    text = str(text).rstrip("\n")
    if "\n" in text:
        raise ValueError(f"{what} must be a single line, not {text!r}")
    return text


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)


def render_bench(name, clock, *, models=None, netlist=NETLIST_INCLUDE, vdd=None, temp=None,
                 options=(), banner=None, columns=False, column_netlist=COLUMN_INCLUDE,
                 rows=None):
    """The text of one bench deck.

    models replaces the .lib line and may run over several lines. vdd replaces the
    deck's 1.8 V, temp adds a .temp line, and options are extra lines of the options
    section. A banner is placed as a comment on the second line, under the title.
    With columns, the comparator reads the two columns (the kickback bench always
    does); rows defaults to the column file's.
    """
    if name not in BENCHES:
        raise ValueError(f"no bench named {name!r}; the benches are {', '.join(BENCHES)}")
    columns = columns or name == "kickback"
    if columns and name not in COLUMN_BENCHES:
        raise ValueError(f"the {name} bench has no column form")
    if columns and rows is None:
        rows = load_column(COLUMN_FILE)["rows"]
    vdd = VDD if vdd is None else vdd
    supply = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if isinstance(options, str):
        options = (options,)

    fields = clock_parameters(clock)
    fields.update(
        banner=_line(banner, "the banner") if banner else None,
        models=MODELS if models is None else str(models).rstrip("\n"),
        netlist=_line(netlist, "the netlist path"),
        vdd=supply,
        temp=None if temp is None else _number(temp, "temp"),
        options=[_line(option, "an option") for option in options],
        columns=columns,
        column_netlist=_line(column_netlist, "the column netlist path") if columns else None,
        rows=rows,
    )
    return _environment().get_template(template_name(name)).render(fields)


def render_benches(clock, out_dir, banner, **settings):
    """Write every bench as out_dir/NAME.spice and return the paths.

    A "{template}" in the banner becomes the path of each deck's template. Any other
    keyword goes to render_bench.
    """
    decks = {}
    for name in BENCHES:
        named = banner.replace("{template}", f"templates/{template_name(name)}")
        decks[name] = render_bench(name, clock, banner=named, columns=name in COLUMN_BENCHES,
                                   **settings)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in decks.items():
        path = out_dir / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def shown_path(path):
    """A path as the repository names it, or whole when it lies outside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def banner_for(sizing_path):
    """The generated decks' second line; lapse size writes the same."""
    return (f"generated by lapse/benches.py from {{template}} at the clock of "
            f"{shown_path(sizing_path)}; do not edit")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lapse.benches",
                                     description="Write the sign-off benches at a sizing's clock.")
    parser.add_argument("sizing", help="sizing.json of the design")
    parser.add_argument("--out", default=ROOT / "benches",
                        help="folder for the decks (default: the repository's benches)")
    args = parser.parse_args(argv)

    banner = banner_for(args.sizing)
    try:
        sizing = load_sizing(args.sizing)
        paths = render_benches(sizing["clock"], args.out, banner)
    except (ValueError, OSError) as error:
        print(f"lapse benches: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
