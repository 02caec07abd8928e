"""Where sign-off's extracted netlist of the comparator differs from its own mirror image."""

import collections
import sys
from pathlib import Path

from variants import NetlistError, mirrored, net_of, read_lines


def parse(lines):
    devices, caps, node_caps, resistors, terminals = [], collections.defaultdict(float), \
        collections.defaultdict(float), collections.defaultdict(list), collections.defaultdict(list)
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].upper() not in "XRC":
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            sizes = {key: float(value) for key, value in (item.split("=") for item in fields[6:])}
            devices.append((fields[5], [net_of(node) for node in fields[1:5]], sizes))
            for role, node in zip("dgsb", fields[1:5]):
                terminals[node].append(f"{fields[0]}.{role}")
        elif kind == "C":
            value = float(fields[3])
            caps[tuple(sorted(net_of(node) for node in fields[1:3]))] += value
            for node in fields[1:3]:
                node_caps[node] += value
        else:
            resistors[net_of(fields[1])].append(fields[1:4])
    return devices, caps, node_caps, resistors, terminals


def device_report(devices):
    """Devices grouped by model, gate net, diffusion nets and size, each against the group
    of its mirror image, with their diffusion figures"""
    groups = collections.defaultdict(list)
    for model, (drain, gate, source, _), sizes in devices:
        key = (model, gate, frozenset((drain, source)), sizes["w"], sizes["l"])
        groups[key].append(tuple(sorted((sizes["ad"], sizes["pd"], sizes["as"], sizes["ps"]))))
    lines = []
    for (model, gate, diffusion, width, length), figures in sorted(groups.items(), key=str):
        image = (model, mirrored(gate), frozenset(mirrored(net) for net in diffusion), width, length)
        if image not in groups:
            lines.append(f"{model} gate {gate} w={width} l={length}: no mirror image")
        elif sorted(groups[image]) != sorted(figures):
            lines.append(f"{model} gate {gate} w={width} l={length}: diffusion figures differ "
                         f"from gate {image[1]}")
    return lines or ["every device has a mirror image of the same size and diffusion figures"]


def cap_report(caps, floor=1e-18):
    lines, seen = [], set()
    for (first, second), value in sorted(caps.items()):
        image = tuple(sorted((mirrored(first), mirrored(second))))
        if image == (first, second) or image in seen:
            continue
        seen.add((first, second))
        other = caps.get(image, 0.0)
        if abs(value - other) > floor:
            lines.append(f"{first}-{second} {value * 1e15:.4f} fF against {image[0]}-{image[1]} "
                         f"{other * 1e15:.4f} fF")
    return lines


def node_report(net, node_caps, resistors, terminals):
    """Capacitance that sign-off hangs on each piece of one net, with the devices there"""
    nodes = sorted({node for resistor in resistors[net] for node in resistor[:2]})
    if not nodes:
        return [f"{net} has no wiring resistors"]
    return [f"{node} {node_caps[node] * 1e15:.3f} fF {' '.join(terminals.get(node, []))}".rstrip()
            for node in nodes]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: symmetry.py EXTRACTED_NETLIST")
    try:
        devices, caps, node_caps, resistors, terminals = parse(read_lines(Path(argv[1])))
    except NetlistError as error:
        raise SystemExit(f"symmetry: {error}")
    print("## Devices\n")
    print("\n".join(device_report(devices)))
    print("\n## Capacitors between nets that differ from their mirror images\n")
    print("\n".join(cap_report(caps)))
    print("\n## CLK, capacitance on each piece\n")
    print("\n".join(node_report("CLK", node_caps, resistors, terminals)))


if __name__ == "__main__":
    main(sys.argv)
