"""Copies of the extracted comparator with one piece made symmetric, for the layout offset study."""

import argparse
import collections
import re
import sys
from pathlib import Path

# nets of the left half and their mirror images; CLK, CLKN and the supplies are their own
MIRROR = {"VINP": "VINM", "a": "b", "c": "d", "e": "f", "OUTP": "OUTM",
          "xi0_mid": "xi1_mid", "xi2_mid": "xi3_mid", "xi4_mid": "xi5_mid", "xi6_mid": "xi7_mid"}
MIRROR.update({right: left for left, right in list(MIRROR.items())})
PORTS = "VINP VINM CLK CLKN OUTP OUTM VDD VSS".split()
ALL = "*"

# in the order of the study's table; the README says what each one changes
VARIANTS = ("as_extracted", "clk_wiring_r_shorted", "clkn_wiring_r_shorted", "wiring_r_shorted",
            "lumped_ef_mirrored", "lumped_out_mirrored", "lumped_caps_mirrored", "magic_rc")


class NetlistError(Exception):
    pass


def net_of(node):
    """sign-off names the pieces of a net NET__PIECE"""
    return node.split("__")[0]


def mirrored(net):
    return MIRROR.get(net, net)


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not any(line.startswith(".subckt nand2_comparator ") for line in lines):
        raise NetlistError(f"{path} has no .subckt nand2_comparator")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends", ".end"):
            continue
        kind = fields[0][0].upper()
        if kind not in "XRC" or len(fields) < (6 if kind == "X" else 4):
            raise NetlistError(f"{path}:{number}: unexpected line {line!r}")
    return lines


def short_wiring(lines, nets):
    """Join every piece of each named net (ALL for every net) and drop its resistors."""
    def join(node):
        net = net_of(node)
        return net if ALL in nets or net in nets else node

    out = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].upper() not in "XRC":
            out.append(line)
            continue
        kind = fields[0][0].upper()
        count = 4 if kind == "X" else 2
        fields[1:1 + count] = [join(node) for node in fields[1:1 + count]]
        if kind != "X" and fields[1] == fields[2]:
            continue
        out.append(" ".join(fields))
    return out


def mirror_caps(lines, nets=None):
    """Each capacitor between two nets, and its mirror image, set to their mean, or only
    those that touch one of nets. The netlist must have no wiring resistors left, so that
    a capacitor names whole nets."""
    caps = collections.defaultdict(float)
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0].upper() == "R":
            raise NetlistError("capacitors can be mirrored only once the wiring resistors are shorted")
        if fields and fields[0][0].upper() == "C":
            caps[tuple(sorted(fields[1:3]))] += float(fields[3])
            continue
        out.append(line)
    ends = next(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    pairs = set(caps) | {tuple(sorted((mirrored(a), mirrored(b)))) for a, b in caps}
    written = []
    for number, (first, second) in enumerate(sorted(pairs)):
        image = tuple(sorted((mirrored(first), mirrored(second))))
        value = caps.get((first, second), 0.0)
        if nets is None or first in nets or second in nets:
            value = (value + caps.get(image, 0.0)) / 2
        if value > 0:
            written.append(f"Cmirrored{number} {first} {second} {value:.6e}")
    return out[:ends] + written + out[ends:]


def magic_netlist(path):
    """Magic's own netlist names its ports label0x to label7x in port order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; run signoff extract first")
    text = path.read_text()
    ports = " ".join(f"label{index}x" for index in range(len(PORTS)))
    header = re.search(r"^\.subckt flat (.*)$", text, flags=re.M)
    if header is None or header.group(1).split() != ports.split():
        raise NetlistError(f"{path} has no .subckt flat {ports}")
    text = text.replace(header.group(0), f".subckt nand2_comparator {' '.join(PORTS)}")
    for index, port in enumerate(PORTS):
        text = re.sub(rf"\blabel{index}x\b(?!\.)", port, text)
    return text.splitlines()


def variant(name, extracted, magic_rc):
    if name == "magic_rc":
        return magic_netlist(magic_rc)
    lines = read_lines(extracted)
    if name == "as_extracted":
        return lines
    if name == "clk_wiring_r_shorted":
        return short_wiring(lines, {"CLK"})
    if name == "clkn_wiring_r_shorted":
        return short_wiring(lines, {"CLKN"})
    if name == "wiring_r_shorted":
        return short_wiring(lines, {ALL})
    if name == "lumped_ef_mirrored":
        return mirror_caps(short_wiring(lines, {ALL}), {"e", "f"})
    if name == "lumped_out_mirrored":
        return mirror_caps(short_wiring(lines, {ALL}), {"OUTP", "OUTM"})
    if name == "lumped_caps_mirrored":
        return mirror_caps(short_wiring(lines, {ALL}))
    raise NetlistError(f"no variant {name!r}; the variants are {', '.join(VARIANTS)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", choices=VARIANTS)
    parser.add_argument("extracted", help="sign-off's extracted netlist of the comparator")
    parser.add_argument("magic_rc", help="Magic's own RC netlist from the same extraction")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        lines = variant(args.variant, args.extracted, args.magic_rc)
    except NetlistError as error:
        print(f"variants: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
