"""Connectivity of the eight-NAND2 comparator as built."""

PORTS = ["VINP", "VINM", "CLK", "CLKN", "OUTP", "OUTM", "VDD", "VSS"]
PORT_KINDS = {"VINP": "ipin", "VINM": "ipin", "CLK": "ipin", "CLKN": "ipin",
              "OUTP": "opin", "OUTM": "opin", "VDD": "iopin", "VSS": "iopin"}

# NAND2 pins: a drives the top nMOS (drain at y), b the bottom nMOS (source at vss)
CELL_PORTS = ["a", "b", "y", "vdd", "vss"]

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
