"""The conventional double-tail comparator."""

from pathlib import Path

import yaml

NAME = "double_tail"
PORTS = ["VINP", "VINM", "CLK", "CLKB", "OUTP", "OUTM", "VDD", "VSS"]
PORT_KINDS = {"VINP": "ipin", "VINM": "ipin", "CLK": "ipin", "CLKB": "ipin",
              "OUTP": "opin", "OUTM": "opin", "VDD": "iopin", "VSS": "iopin"}

# CLK evaluates and CLKB is its complement, with no overlap or hold
PHASES = ("evaluate", "reset")
CLOCKS = (("CLK", ("evaluate",)), ("CLKB", ("reset",)))
FREE_PHASES = ("evaluate",)

# MR1 and MR2 hold both outputs low through the reset, and the one that decides rises.
# With no hold phase a decision must stand until CLK falls.
RESET_LEVEL = "low"
DECIDING_EDGE = "rise"
VALID_WINDOW = ("evaluate",)

BENCH_FOLDER = Path("benches") / NAME
# The held bench judges the hold phase, which the double-tail does not have.
BENCHES = ("transient", "decision", "offset", "memory", "kickback")
# The columns move the offset of the nominal netlist and of three mismatch samples at tt
# by at most 0.29 mV against ideal sources (tests/test_double_tail_readout.py), so the
# offset bench drives the inputs directly.
COLUMN_BENCHES = ("decision", "kickback")
HAS_LAYOUT = False
FACTOR_SPEC = None

# Each device with its kind, its drain, gate, source and bulk, and its place in the
# schematic. For VINP above VINM, fn falls first, MR1 lets go of OUTP first and OUTP
# rises.
DEVICES = {
    "Mtail1": ("nmos", ("tail1", "CLK", "VSS", "VSS"), (160, 220)),
    "M1": ("nmos", ("fn", "VINP", "tail1", "VSS"), (0, 40)),
    "M2": ("nmos", ("fp", "VINM", "tail1", "VSS"), (320, 40)),
    "M3": ("pmos", ("fn", "CLK", "VDD", "VDD"), (0, -160)),
    "M4": ("pmos", ("fp", "CLK", "VDD", "VDD"), (320, -160)),
    "MR1": ("nmos", ("OUTP", "fn", "VSS", "VSS"), (560, 260)),
    "MR2": ("nmos", ("OUTM", "fp", "VSS", "VSS"), (1040, 260)),
    "M7": ("pmos", ("OUTP", "OUTM", "tail2", "VDD"), (640, -120)),
    "M8": ("pmos", ("OUTM", "OUTP", "tail2", "VDD"), (960, -120)),
    "M9": ("nmos", ("OUTP", "OUTM", "VSS", "VSS"), (640, 80)),
    "M10": ("nmos", ("OUTM", "OUTP", "VSS", "VSS"), (960, 80)),
    "Mtail2": ("pmos", ("tail2", "CLKB", "VDD", "VDD"), (800, -300)),
}
CELLS = {}

# The sizing file holds one entry for each device
SECTION = "devices"
UNITS = tuple(DEVICES)
PAIRS = (("M1", "M2"), ("M3", "M4"), ("MR1", "MR2"), ("M7", "M8"), ("M9", "M10"))
PELGROM_DEVICES = ("M1", "M2", "M3", "M4", "MR1", "MR2")


def device_keys(device):
    """A device of the double-tail is one entry of its own."""
    return None


def device_kind(device):
    return DEVICES[device][0]


# One width for each pair and tail, the input pair's length, and the evaluate phase; the
# reset phase takes the rest of the period. Each width runs from the kit's least to about
# four times the hand sizing's, and the input length from the least to four times its
# own; the model was held against ngspice at the hand sizing and at LAPSE's. M3 and M4 keep 1 um
# at least: at 0.5 um fn and fp were not back at VDD after the 1 ns reset at ss, -40 C,
# 1.62 V, and the memory bench read 0.45 mV there (sign-off run of 2026-12-26), which
# neither the model nor the refinement's benches look at.
VARIABLES = (
    ("tail1_w", 0.42, 6.0),
    ("input_w", 1.0, 32.0),
    ("input_l", 0.15, 1.5),
    ("precharge_w", 1.0, 4.0),
    ("intermediate_w", 0.42, 10.0),
    ("latch_pmos_w", 0.42, 12.0),
    ("latch_nmos_w", 0.42, 2.0),
    ("tail2_w", 0.42, 12.0),
    ("evaluate", 0.8, 1.4),
)
# variable of each device's width; lengths are the minimum but the input pair's
WIDTHS = {"Mtail1": "tail1_w", "M1": "input_w", "M2": "input_w", "M3": "precharge_w",
          "M4": "precharge_w", "MR1": "intermediate_w", "MR2": "intermediate_w",
          "M7": "latch_pmos_w", "M8": "latch_pmos_w", "M9": "latch_nmos_w",
          "M10": "latch_nmos_w", "Mtail2": "tail2_w"}
LENGTHS = {"M1": "input_l", "M2": "input_l"}

START_SOURCE = f"designs/{NAME}/start.yaml"
START_FILE = Path(__file__).resolve().parents[2] / START_SOURCE


class StartError(ValueError):
    pass


def read_start(path=START_FILE):
    """The hand sizing: each variable's value with the reason for it."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise StartError(f"{path}: cannot read the hand sizing ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise StartError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("sizes"), dict):
        raise StartError(f"{path}: needs a mapping 'sizes' of each variable to its value and reason")
    names = [name for name, _, _ in VARIABLES if name not in FREE_PHASES]
    sizes = data["sizes"]
    if sorted(sizes) != sorted(names):
        raise StartError(f"{path}: sizes must name exactly {', '.join(names)}")
    values = {}
    for name in names:
        entry = sizes[name]
        if not isinstance(entry, dict) or set(entry) != {"um", "reason"}:
            raise StartError(f"{path}: sizes.{name} must hold exactly um and reason")
        value, reason = entry["um"], entry["reason"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise StartError(f"{path}: sizes.{name}.um must be a positive number")
        if not isinstance(reason, str) or not reason.strip():
            raise StartError(f"{path}: sizes.{name}.reason must say why")
        values[name] = float(value)
    return values


def start_values(spec):
    return dict(read_start(), **{phase: spec.phases[phase] / 1e-9 for phase in FREE_PHASES})


def sizes(values, device):
    found = {}
    for name, (kind, _, _) in DEVICES.items():
        if name in LENGTHS:
            found[name] = device(kind, values[WIDTHS[name]], values[LENGTHS[name]])
        else:
            found[name] = device(kind, values[WIDTHS[name]])
    return found


def values_of(sizing):
    devices, clock = sizing[SECTION], sizing["clock"]
    values = {variable: devices[name]["w"] for name, variable in WIDTHS.items()}
    values.update({variable: devices[name]["l"] for name, variable in LENGTHS.items()})
    values.update({phase: clock[f"{phase}_ns"] for phase in FREE_PHASES})
    return {name: values[name] for name, _, _ in VARIABLES}


def conditions(sizing):
    return []


def __getattr__(name):
    # the equation model imports this module, so it is reached lazily
    if name == "MODEL":
        from lapse import double_tail_model
        return double_tail_model
    raise AttributeError(name)
