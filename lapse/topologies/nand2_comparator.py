"""The eight-NAND2 comparator in race mode, as built."""

import copy
from pathlib import Path

NAME = "nand2_comparator"
PORTS = ["VINP", "VINM", "CLK", "CLKN", "OUTP", "OUTM", "VDD", "VSS"]
PORT_KINDS = {"VINP": "ipin", "VINM": "ipin", "CLK": "ipin", "CLKN": "ipin",
              "OUTP": "opin", "OUTM": "opin", "VDD": "iopin", "VSS": "iopin"}

# Clocks and the phases during which each is high; the cycle runs PHASES in order, and
# the reset phase takes what the period leaves
PHASES = ("evaluate", "overlap", "hold", "reset")
CLOCKS = (("CLK", ("evaluate", "overlap")), ("CLKN", ("overlap", "hold")))
# phases that the sizing chooses; the others come from the specification
FREE_PHASES = ("evaluate", "hold")

# Both outputs reset high, and the one that decides falls. A decision must stand from
# CLK rising until CLKN falls.
RESET_LEVEL = "high"
DECIDING_EDGE = "fall"
VALID_WINDOW = ("evaluate", "overlap", "hold")

BENCH_FOLDER = Path("benches") / NAME
BENCHES = ("transient", "decision", "offset", "held", "memory", "kickback")
# Benches that sign-off runs on the two columns. The columns move the offset of some
# mismatch samples by more than 0.3 mV against ideal sources, so the offset bench is one.
COLUMN_BENCHES = ("decision", "offset", "kickback")
HAS_LAYOUT = True
# the specification at whose corners designs/nand2_comparator/layout_factor.json was measured
FACTOR_SPEC = "specs/nand2_comparator.yaml"

# NAND2 pins: a drives the top nMOS (drain at y), b the bottom nMOS (source at vss)
CELL_PORTS = ["a", "b", "y", "vdd", "vss"]
CELL_KINDS = {"a": "ipin", "b": "ipin", "y": "opin", "vdd": "iopin", "vss": "iopin"}
# name, kind, origin, pin, pin nets
CELL_DEVICES = (
    ("MP1", "pmos", (0, -120), "a", {"G": "a", "D": "y", "S": "vdd", "B": "vdd"}),
    ("MP2", "pmos", (140, -120), "b", {"G": "b", "D": "y", "S": "vdd", "B": "vdd"}),
    ("MN1", "nmos", (0, 40), "a", {"G": "a", "D": "y", "S": "mid", "B": "vss"}),
    ("MN2", "nmos", (0, 160), "b", {"G": "b", "D": "mid", "S": "vss", "B": "vss"}),
)

# The input sits on the bottom nMOS of I0 and I1. I3 takes B on pin a so that
# A and B drive the same transistor of their gates, unlike the printed netlist.
GATES = {
    "I0": ("CLK", "VINP", "A"),
    "I1": ("CLK", "VINM", "B"),
    "I2": ("A", "E", "C"),
    "I3": ("B", "F", "D"),
    "I4": ("C", "CLKN", "F"),
    "I5": ("D", "CLKN", "E"),
    "I6": ("C", "OUTM", "OUTP"),
    "I7": ("D", "OUTP", "OUTM"),
}

# One NAND2 cell for each equal pair
CELLS = {"I0": "nand2_i01", "I1": "nand2_i01", "I2": "nand2_i23", "I3": "nand2_i23",
         "I4": "nand2_i45", "I5": "nand2_i45", "I6": "nand2_i67", "I7": "nand2_i67"}

# The sizing file holds one entry for each gate
SECTION = "gates"
UNITS = tuple(GATES)
PAIRS = (("I0", "I1"), ("I2", "I3"), ("I4", "I5"), ("I6", "I7"))
# gates whose threshold mismatch the model refers to the input
PELGROM_DEVICES = ("I0", "I1", "I2", "I3")

# I0 and I1 size their clock and input devices apart: the clock nMOS on pin a (drain at
# A), the input nMOS on pin b (source at VSS) and a pMOS on each pin. Every other gate
# has one nMOS and one pMOS size for both pins.
SPLIT_GATES = ("I0", "I1")
SPLIT_DEVICES = {"nmos_clk": ("nmos", "a"), "nmos_in": ("nmos", "b"),
                 "pmos_clk": ("pmos", "a"), "pmos_in": ("pmos", "b")}
SHARED_DEVICES = {"nmos": ("nmos", None), "pmos": ("pmos", None)}


def device_keys(gate):
    """The entries of one gate in the sizing file."""
    return SPLIT_DEVICES if gate in SPLIT_GATES else SHARED_DEVICES


def pin_size(sizes, kind, pin):
    """The size of a gate's nMOS or pMOS on pin a or b, from its entries."""
    if kind in sizes:
        return sizes[kind]
    for key, (key_kind, key_pin) in SPLIT_DEVICES.items():
        if key_kind == kind and key_pin == pin:
            return sizes[key]
    raise KeyError(f"{kind} on pin {pin}")


# Free sizes (um) and phases (ns), each with its range. Every other length is the minimum.
# The ranges span the sizes at which the model was held against ngspice, from the
# planning point to the hand sizing. Outside them it is not trusted: at 0.45 um for I2's
# nMOS and 5.6 um for its pMOS the model put the delay at tt 42% under ngspice.
# The offset bench reads the comparator through the floating columns, and the model
# refers the mismatch on ideal sources. With the input gates sized apart, the sizings
# run with an input nMOS of 6.86 to 20 um gave 6.35 to 11.6 mV of offset sigma over 40
# samples where the model gave 3.5 to 5.0 mV (one more, with a starved clock nMOS, gave
# 125 mV), and those at 4.0 to 5.67 um gave 4.07 to 5.39 mV (sizing and exploration runs
# of 2026-12-26, design note section "Input gates sized apart"), so the input nMOS stays
# under 6 um.
# The evaluate phase keeps at least 450 ps. At 357 ps the extracted comparator on the
# columns lost its 1 mV decisions after each change of sign at ss, -40 C, 1.62 V, and the
# same layout with a 450 ps evaluate phase decided them within 776 ps (sign-off run and
# signoff sim of 2026-12-27).
VARIABLES = (
    ("input_w", 1.0, 6.0),
    ("input_l", 0.15, 0.6),
    ("clock_w", 0.42, 4.0),
    ("clock_pmos_w", 0.42, 2.0),
    ("input_pmos_w", 0.42, 1.0),
    ("input_pmos_l", 0.15, 4.0),
    ("i2_nmos_w", 0.6, 2.0),
    ("i2_pmos_w", 0.6, 8.0),
    ("i4_w", 0.6, 2.0),
    ("i6_nmos_w", 0.6, 5.0),
    ("i6_pmos_w", 0.6, 3.0),
    ("evaluate", 0.45, 0.8),
    ("hold", 0.3, 0.8),
)

# The first solve starts from the hand sizing that the first block was signed off with
# (design note, section Resizing), with I0's clock and input pMOS as in the review run
# of the low common mode (a 2 / 0.15 um clock nMOS and a 0.42 / 4 um input pMOS). From
# the planning point (I0 3 / 0.15 um, every other device 1 um) COBYLA stalls about
# 1.5 mV of offset short of the bound. The free phases start at the specification's.
START = {"input_w": 8.0, "input_l": 0.5, "clock_w": 2.0, "clock_pmos_w": 1.0, "input_pmos_w": 0.42,
         "input_pmos_l": 4.0, "i2_nmos_w": 1.0, "i2_pmos_w": 4.0, "i4_w": 1.0, "i6_nmos_w": 2.0,
         "i6_pmos_w": 2.0}

# The model's reset time follows the output that was low, but A, B and the nodes of the
# hold ring must settle as well, and the extracted netlist settles slower than the
# schematic. A sizing run with a 723 ps reset phase left a decision at ss, 125 C, 1.62 V
# that never settled on the schematic; one with 873 ps met every row on the schematic
# but left the outputs at 96.8% of VDD at ss, -40 C, 1.62 V and 3.2 mV of memory at
# ss, 125 C, 1.62 V on the extracted netlist, where 1133 ps met both (runs of
# 2026-12-26), so the reset phase keeps at least this much.
RESET_FLOOR_PS = 1100.0
# The input nMOS's gate loads the floating column. At 4.32 / 0.59 um the column's step
# left its row at ff, 125 C, 1.98 V (sign-off run of 2026-12-26), and at 3.54 / 0.6 um it
# read 4.770% of VDD there against the row's 4.79%, where 3.24 / 0.595 um read 4.82%
# (sign-off runs of 2026-12-26 and 2026-12-27), so the input nMOS keeps to the gate area
# of the last (um2).
INPUT_GATE_MAX_UM2 = 3.24 * 0.595


START_SOURCE = "lapse/topologies/nand2_comparator.py"


def start_values(spec):
    return dict(START, **{phase: spec.phases[phase] / 1e-9 for phase in FREE_PHASES})


def sizes(values, device):
    """The sizing file's gates from the named variables; device(kind, width, length)
    makes one device, its length the minimum when left out."""
    gates = {
        "I0": {"nmos_clk": device("nmos", values["clock_w"]),
               "nmos_in": device("nmos", values["input_w"], values["input_l"]),
               "pmos_clk": device("pmos", values["clock_pmos_w"]),
               "pmos_in": device("pmos", values["input_pmos_w"], values["input_pmos_l"])},
        "I2": {"nmos": device("nmos", values["i2_nmos_w"]), "pmos": device("pmos", values["i2_pmos_w"])},
        "I4": {"nmos": device("nmos", values["i4_w"]), "pmos": device("pmos", values["i4_w"])},
        "I6": {"nmos": device("nmos", values["i6_nmos_w"]), "pmos": device("pmos", values["i6_pmos_w"])},
    }
    for first, second in PAIRS:
        gates[second] = copy.deepcopy(gates[first])
    return {name: gates[name] for name in sorted(gates)}


def values_of(sizing):
    """The named variables of an existing sizing."""
    gates, clock = sizing[SECTION], sizing["clock"]
    first = gates["I0"]
    return {"input_w": first["nmos_in"]["w"], "input_l": first["nmos_in"]["l"],
            "clock_w": first["nmos_clk"]["w"], "clock_pmos_w": first["pmos_clk"]["w"],
            "input_pmos_w": first["pmos_in"]["w"], "input_pmos_l": first["pmos_in"]["l"],
            "i2_nmos_w": gates["I2"]["nmos"]["w"], "i2_pmos_w": gates["I2"]["pmos"]["w"],
            "i4_w": gates["I4"]["nmos"]["w"],
            "i6_nmos_w": gates["I6"]["nmos"]["w"], "i6_pmos_w": gates["I6"]["pmos"]["w"],
            "evaluate": clock["evaluate_ns"], "hold": clock["hold_ns"]}


def conditions(sizing):
    """Conditions of the sizing beside the rows, each as a fraction, positive where met."""
    clock = sizing["clock"]
    size = sizing[SECTION]["I0"]["nmos_in"]
    return [("reset_phase", (clock["reset_ns"] * 1000 - RESET_FLOOR_PS) / (clock["period_ns"] * 1000)),
            ("input_gate", (INPUT_GATE_MAX_UM2 - size["w"] * size["l"]) / INPUT_GATE_MAX_UM2)]


def _model():
    from lapse import model
    return model


def __getattr__(name):
    # the equation model imports this module, so it is reached lazily
    if name == "MODEL":
        return _model()
    raise AttributeError(name)
