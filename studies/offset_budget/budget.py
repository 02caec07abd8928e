"""Offset budget table from the threshold-shift runs of this study.

Reads the offset of every run (build/studies/offset_budget/NAME/result.txt), turns each
shift into a sensitivity (mV of offset per mV of threshold shift), multiplies it by the
kit's threshold sigma of that device and prints a Markdown table with the root sum of
squares. I3, I5 and I7 are taken as mirrors of I2, I4 and I6; I1 is run to show it.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

from lapse.kit.sky130 import vth_sigma_v
from lapse.model import RESIDUAL_NMOS_UM
from lapse.topologies.nand2_comparator import pin_size

DEVICES = {
    "p1": ("pmos", "a", "pMOS, input a"),
    "p2": ("pmos", "b", "pMOS, input b"),
    "n1": ("nmos", "a", "top nMOS, input a"),
    "n2": ("nmos", "b", "bottom nMOS, input b"),
}
INPUTS = {
    "I0": ("CLK", "VINP"), "I1": ("CLK", "VINM"), "I2": ("A", "E"), "I4": ("C", "CLKN"),
    "I6": ("C", "OUTM"),
}
MIRROR = {"I2": "I3", "I4": "I5", "I6": "I7"}


def read_offset(path):
    if not path.is_file():
        sys.exit(f"budget.py: {path} is missing")
    text = path.read_text()
    match = re.fullmatch(r"offset_mV = (-?[0-9.]+(?:e[+-]?[0-9]+)?)\n", text)
    if not match:
        sys.exit(f"budget.py: {path} does not hold one 'offset_mV = number' line")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", type=Path, required=True)
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--shift", type=float, required=True, help="threshold shift in V")
    args = parser.parse_args()

    gates = json.loads(args.sizing.read_text())["gates"]
    base = read_offset(args.runs / "none/result.txt")
    print(f"Offset without a shift: {base:.3f} mV. Shift: {args.shift * 1e3:g} mV on one device.\n")
    print("| device | input | W / L (um) | kit sigma (mV) | offset moved (mV) | sensitivity | sigma at input (mV) |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    residual = 0.0
    for gate in ("I0", "I2", "I4", "I6", "I1"):
        for name, (kind, pin, words) in DEVICES.items():
            size = pin_size(gates[gate], kind, pin)
            sigma = vth_sigma_v(kind, size["w"], size["l"]) * 1e3
            moved = read_offset(args.runs / f"{gate}.{name}/result.txt") - base
            sensitivity = moved / (args.shift * 1e3)
            part = abs(sensitivity) * sigma
            net = INPUTS[gate][0 if name.endswith("1") else 1]
            # each device of the left half counts once for itself and once for its
            # mirror; I1 stands for itself, and I0 for itself only
            copies = 2 if gate in MIRROR else 1
            total += copies * part ** 2
            if gate in ("I4", "I6"):
                residual += copies * part ** 2
            print(f"| {gate} {words} | {net} | {size['w']:g} / {size['l']:g} | {sigma:.2f} | "
                  f"{moved:+.3f} | {sensitivity:+.4f} | {part:.2f} |")
    print(f"\nRoot sum of squares over all 32 devices (I3, I5, I7 as mirrors of I2, I4, I6): "
          f"{math.sqrt(total):.2f} mV")

    # the equation model's residual: I4 to I7, which it does not scale, referred to the
    # I6 nMOS size at which it takes the residual
    output = pin_size(gates["I6"], "nmos", "b")
    referred = math.sqrt(residual) * (vth_sigma_v("nmos", *RESIDUAL_NMOS_UM)
                                      / vth_sigma_v("nmos", output["w"], output["l"]))
    print(f"Root sum of squares over I4 to I7: {math.sqrt(residual):.3f} mV, "
          f"{referred:.3f} mV at an I6 nMOS of {RESIDUAL_NMOS_UM[0]:g} / {RESIDUAL_NMOS_UM[1]:g} um")


if __name__ == "__main__":
    main()
