"""Sign-off testbenches of the comparator, written from their templates at a sized clock."""

import argparse
import math
import numbers
import os
import sys
from pathlib import Path

import jinja2

from lapse import topologies
from lapse.design import load_column, load_sizing, topology_of
from lapse.kit import sky130

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"

BENCHES = ("transient", "decision", "offset", "held", "memory", "kickback")
# benches that sign-off runs on the two columns; the others drive the inputs from ideal sources
COLUMN_BENCHES = ("decision", "offset", "kickback")
MODELS = f".lib $PDK_ROOT/{sky130.MODEL_LIBRARY} tt"
COLUMN_FILE = ROOT / "designs/cim_column/column.json"
COLUMN_DESIGN = Path("designs/cim_column/cim_column.spice")
VDD = 1.8
EDGE = ("tedge", "edge_ps", 1)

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


def design_include(topology, design=None):
    """A design's committed netlist as its bench folder's decks include it."""
    design = design or Path("designs") / topology.NAME / f"{topology.NAME}.spice"
    return os.path.relpath(design, topology.BENCH_FOLDER)


def phase_keys(topology):
    """(deck parameter, clock key, picoseconds per unit of the key) of each phase and the edge."""
    return (*((topologies.PHASE_PARAMETERS[phase], f"{phase}_ns", 1000) for phase in topology.PHASES),
            EDGE)


def clock_parameters(clock, topology):
    """The deck's phase parameters (teval, ...) as SPICE values, from a sizing's clock."""
    if not isinstance(clock, dict):
        raise ValueError(f"the clock must be an object, not {clock!r}")
    keys = phase_keys(topology)
    steps = {key: picoseconds(clock, key, scale) for _, key, scale in keys}
    period = picoseconds(clock, "period_ns", 1000)

    phases = sum(steps[f"{phase}_ns"] for phase in topology.PHASES)
    if phases != period:
        raise ValueError(
            f"clock.period_ns = {clock['period_ns']!r} ns, but {topologies.phase_list(topology)} add up to "
            f"{spice_time(phases)}s")

    # A pulse that is no wider than its edge is not the clock we sized.
    for pulse, high in topology.CLOCKS:
        width = sum(steps[f"{phase}_ns"] for phase in high)
        if steps["edge_ps"] >= width:
            raise ValueError(
                f"clock.edge_ps = {clock['edge_ps']!r} ps leaves no high time on {pulse} "
                f"({spice_time(width)} from edge to edge)")

    return {parameter: spice_time(steps[key]) for parameter, key, _ in keys}


def clock_plan(topology):
    """Each clock's source, net and pulse: whether it idles high (it is high through the
    reset), and the offsets from CLK rising, as deck expressions, at which its pulse
    starts and ends."""
    plan = []
    for pin, high in topology.CLOCKS:
        net = pin.lower()
        idle_high = topology.PHASES[-1] in high
        pulse = [phase for phase in topology.PHASES if (phase in high) != idle_high]
        before = [topologies.PHASE_PARAMETERS[phase] for phase in topology.PHASES[:topology.PHASES.index(pulse[0])]]
        width = [topologies.PHASE_PARAMETERS[phase] for phase in pulse]
        plan.append({"source": "Vclock" + net[3:], "net": net, "idle_high": idle_high,
                     "start": "".join(f"+{item}" for item in before), "width": "+".join(width),
                     "end": "+".join(before + width)})
    return plan


def pulse_lines(plan, start):
    """The clock sources as periodic pulses, CLK rising first at start."""
    lines = []
    for clock in plan:
        levels = "{vdd} 0" if clock["idle_high"] else "0 {vdd}"
        lines.append(f"{clock['source']} {clock['net']} 0 pulse({levels} {{{start}{clock['start']}-tedge/2}} "
                     f"{{tedge}} {{tedge}} {{{clock['width']}-tedge}} {{tper}})")
    return "\n".join(lines)


def pwl_lines(plan, start, cycles, window):
    """The clock sources as piecewise-linear waves of a few cycles, CLK rising first at
    start; a pulse that ends with the valid window ends at twindow."""
    lines = []
    for clock in plan:
        idle, active = ("{vdd}", "0") if clock["idle_high"] else ("0", "{vdd}")
        end = "twindow" if clock["end"] == window else clock["end"]
        parts = []
        for cycle in range(cycles):
            shift = start + ("+tper" if cycle == 1 else f"+{cycle}*tper" if cycle else "")
            up, down = f"{shift}{clock['start']}", f"{shift}+{end}"
            parts.append(f"{{{up}-tedge/2}} {idle} {{{up}+tedge/2}} {active}")
            parts.append(f"{{{down}-tedge/2}} {active} {{{down}+tedge/2}} {idle}")
        text = f"{clock['source']} {clock['net']} 0 pwl(0 {idle} {parts[0]}"
        lines.append("\n+ ".join([text, *parts[1:]]) + ")")
    return "\n".join(lines)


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


def render_bench(name, clock, *, topology, models=None, netlist=None, vdd=None, temp=None,
                 options=(), banner=None, columns=False, column_netlist=None, rows=None):
    """The text of one bench deck of a topology's comparator.

    netlist and column_netlist default to the committed netlists, as the decks in the
    topology's bench folder include them. models replaces the .lib line and may run over
    several lines. vdd replaces the deck's 1.8 V, temp adds a .temp line, and options are
    extra lines of the options section. A banner is placed as a comment on the second
    line, under the title.
    With columns, the comparator reads the two columns (the kickback bench always
    does); rows defaults to the column file's.
    """
    if name not in BENCHES:
        raise ValueError(f"no bench named {name!r}; the benches are {', '.join(BENCHES)}")
    if name not in topology.BENCHES:
        raise ValueError(f"the {topology.NAME} topology has no {name} bench")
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

    if netlist is None:
        netlist = design_include(topology)
    if column_netlist is None:
        column_netlist = design_include(topology, COLUMN_DESIGN)
    parameters = clock_parameters(clock, topology)
    plan = clock_plan(topology)
    window = "+".join(topologies.PHASE_PARAMETERS[phase] for phase in topology.VALID_WINDOW)
    fields = dict(
        cell=topology.NAME,
        clock_nets=" ".join(clock["net"] for clock in plan),
        clock_probes=" ".join(f"v({clock['net']})" for clock in plan),
        clock_currents=" ".join(f"i({clock['source']})" for clock in plan),
        clocks=plan,
        pulses=lambda start: pulse_lines(plan, start),
        pwl=lambda start, cycles: pwl_lines(plan, start, cycles, window),
        window=window,
        window_edge=next(f"{clock['net'].upper()} falls" for clock in plan
                         if clock["end"] == window and not clock["idle_high"]),
        rise=topology.DECIDING_EDGE == "rise",
        phases=[(parameter, parameters[parameter]) for parameter, _, _ in phase_keys(topology)],
        period="+".join(topologies.PHASE_PARAMETERS[phase] for phase in topology.PHASES),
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


def render_benches(clock, out_dir, banner, *, topology, **settings):
    """Write every bench of the topology as out_dir/NAME.spice and return the paths.

    A "{template}" in the banner becomes the path of each deck's template. Any other
    keyword goes to render_bench.
    """
    decks = {}
    for name in topology.BENCHES:
        named = banner.replace("{template}", f"templates/{template_name(name)}")
        decks[name] = render_bench(name, clock, topology=topology, banner=named,
                                   columns=name in topology.COLUMN_BENCHES, **settings)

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
    parser.add_argument("--out", help="folder for the decks (default: the topology's bench folder)")
    args = parser.parse_args(argv)

    banner = banner_for(args.sizing)
    try:
        sizing = load_sizing(args.sizing)
        topology = topology_of(sizing, args.sizing)
        out = args.out or ROOT / topology.BENCH_FOLDER
        paths = render_benches(sizing["clock"], out, banner, topology=topology)
    except (ValueError, OSError) as error:
        print(f"lapse benches: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
