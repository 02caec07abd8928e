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
