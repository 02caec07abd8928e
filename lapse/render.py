"""Writes the xschem schematics and symbols of a sized comparator."""

import argparse
import sys
from pathlib import Path

import jinja2

from lapse.design import SizingError, load_column, load_sizing, topology_of

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# Offsets of the kit symbols' pins from their origin
MOS_PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
MOS_PINS["nfet_01v8_lvt"] = MOS_PINS["nfet_01v8"]
# kit symbol of each device kind that a topology uses
KIT_SYMBOLS = {"nmos": "nfet_01v8", "pmos": "pfet_01v8"}
MOS_TERMINALS = ("D", "G", "S", "B")
MOS_PINS["pfet_01v8_lvt"] = MOS_PINS["pfet_01v8"]
# top plate c0, bottom plate c1
MIM_PINS = {"c0": (0, -30), "c1": (0, 30)}


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)


def _stub(x, y, net):
    """A short wire from a pin at (x, y) to a net label, drawn away from the body."""
    step = 20 if x >= 0 else -20
    return {"x1": x, "y1": y, "x2": x + step, "y2": y, "net": net, "flip": 1 if step > 0 else 0}


def _number(value):
    return f"{value:g}"


def _pins(ports, kinds, top):
    return [{"symbol": kinds[port], "net": port, "x": -260, "y": top + 20 * index}
            for index, port in enumerate(ports)]


def _placed(placement):
    """Kit devices and the net stubs of their pins, from (name, symbol, origin, size, nets)."""
    devices, stubs = [], []
    for name, symbol, (x, y), size, nets in placement:
        devices.append({"name": name, "symbol": symbol, "x": x, "y": y, "w": _number(size["w"]),
                        "l": _number(size["l"]), "nf": size["nf"]})
        for pin, net in nets.items():
            dx, dy = MOS_PINS[symbol][pin]
            stubs.append(_stub(x + dx, y + dy, net))
    return devices, stubs


def cell_schematic(topology, cell, gate, banner):
    placement = [(name, KIT_SYMBOLS[kind], origin, topology.pin_size(gate, kind, pin), nets)
                 for name, kind, origin, pin, nets in topology.CELL_DEVICES]
    devices, stubs = _placed(placement)
    pins = _pins(topology.CELL_PORTS, topology.CELL_KINDS, -160)
    return _environment().get_template(f"{topology.NAME}_cell.sch.j2").render(
        cell=cell, banner=banner, devices=devices, stubs=stubs, pins=pins)


def cells_schematic(topology, banner):
    """The top level of a topology built from gate cells."""
    gates, stubs = [], []
    cell_pins = {pin["name"]: (pin["x"], pin["y"])
                 for pin in symbol_pins(topology.CELL_PORTS, _directions(topology.CELL_KINDS))[0]}
    for index, (gate, nets) in enumerate(topology.GATES.items()):
        x, y = 200 * (index // 2), 260 * (index % 2)
        cell = topology.CELLS[gate]
        gates.append({"name": gate, "symbol": cell, "x": x, "y": y})
        pin_nets = dict(zip(topology.CELL_PORTS, list(nets) + ["VDD", "VSS"]))
        for pin, net in pin_nets.items():
            dx, dy = cell_pins[pin]
            if pin in ("vdd", "vss"):
                step = -20 if pin == "vdd" else 20
                stubs.append({"x1": x, "y1": y + dy, "x2": x, "y2": y + dy + step, "net": net,
                              "flip": 0})
            else:
                stub = _stub(dx, dy, net)
                stub.update(x1=x + stub["x1"], y1=y + stub["y1"], x2=x + stub["x2"],
                            y2=y + stub["y2"])
                stubs.append(stub)
    pins = _pins(topology.PORTS, topology.PORT_KINDS, -120)
    return _environment().get_template(f"{topology.NAME}.sch.j2").render(
        banner=banner, gates=gates, stubs=stubs, pins=pins)


def devices_schematic(topology, sizes, banner):
    """The top level of a topology drawn from kit devices alone."""
    placement = [(name, KIT_SYMBOLS[kind], origin, sizes[name], dict(zip(MOS_TERMINALS, nets)))
                 for name, (kind, nets, origin) in topology.DEVICES.items()]
    devices, stubs = _placed(placement)
    pins = _pins(topology.PORTS, topology.PORT_KINDS, -120)
    for pin in pins:
        pin["x"] = -360
    return _environment().get_template(f"{topology.NAME}.sch.j2").render(
        banner=banner, devices=devices, stubs=stubs, pins=pins)


def _directions(kinds):
    return {port: {"ipin": "in", "opin": "out", "iopin": "inout"}[kind] for port, kind in kinds.items()}


def _mos(name, device, origin, nets, devices, stubs):
    x, y = origin
    devices.append({"name": name, "symbol": device["model"], "x": x, "y": y,
                    "w": _number(device["w"]), "l": _number(device["l"]), "nf": device["nf"]})
    for pin, net in nets.items():
        dx, dy = MOS_PINS[device["model"]][pin]
        stubs.append(_stub(x + dx, y + dy, net))


def column_schematic(column, banner):
    devices, capacitors, stubs = [], [], []
    driver = column["row_driver"]
    for row in range(column["rows"]):
        x, y = 240 * (row % 8), 420 * (row // 8)
        row_input, plate = f"ROW{row}", f"BP{row}"
        _mos(f"MP{row}", driver["pmos"], (x, y - 120), {"G": row_input, "D": plate, "S": "VDD",
                                                         "B": "VDD"}, devices, stubs)
        _mos(f"MN{row}", driver["nmos"], (x, y), {"G": row_input, "D": plate, "S": "VSS",
                                                  "B": "VSS"}, devices, stubs)
        capacitors.append({"name": f"C{row}", "x": x + 120, "y": y - 60,
                           "w": _number(column["capacitor"]["w"]),
                           "l": _number(column["capacitor"]["l"])})
        for pin, net in (("c0", "COL"), ("c1", plate)):
            dx, dy = MIM_PINS[pin]
            stubs.append(_stub(x + 120 + dx, y - 60 + dy, net))

    y = 420 * ((column["rows"] + 7) // 8)
    switch, inverter = column["switch"], column["switch_driver"]
    _mos("MSN", switch["nmos"], (0, y), {"G": "RST", "D": "COL", "S": "VRST", "B": "VSS"},
         devices, stubs)
    _mos("MSP", switch["pmos"], (240, y), {"G": "RSTB", "D": "VRST", "S": "COL", "B": "VDD"},
         devices, stubs)
    _mos("MRP", inverter["pmos"], (480, y - 120), {"G": "RST", "D": "RSTB", "S": "VDD", "B": "VDD"},
         devices, stubs)
    _mos("MRN", inverter["nmos"], (480, y), {"G": "RST", "D": "RSTB", "S": "VSS", "B": "VSS"},
         devices, stubs)

    kinds = {port: "ipin" for port in column["ports"]}
    kinds.update(COL="opin", VDD="iopin", VSS="iopin")
    pins = _pins(column["ports"], kinds, -360)
    for pin in pins:
        pin["x"] = -360
    return _environment().get_template("cim_column.sch.j2").render(
        banner=banner, rows=column["rows"], devices=devices, capacitors=capacitors, stubs=stubs,
        pins=pins)


def column_directions(column):
    directions = {port: "in" for port in column["ports"]}
    directions.update(COL="out", VRST="in", VDD="inout", VSS="inout")
    return directions


def render_column(column_path, out_dir):
    column = load_column(column_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    banner = f"generated by lapse/render.py from {Path(column_path).name}; do not edit"
    cell = column["cell"]
    return [_write(out_dir / f"{cell}.sch", column_schematic(column, banner)),
            _write(out_dir / f"{cell}.sym",
                   symbol(column["ports"], column_directions(column), banner))]


def symbol_pins(ports, directions):
    """Pins of a box with inputs on the left, outputs on the right, supplies on top and bottom."""
    left = [port for port in ports if directions[port] == "in"]
    right = [port for port in ports if directions[port] == "out"]
    top = [port for port in ports if directions[port] == "inout" and port.lower() == "vdd"]
    bottom = [port for port in ports if port not in left + right + top]
    rows = max(len(left), len(right), 1)
    half_height = 10 * rows + 10
    half_width = 40
    placed = {}
    for side, names in (("left", left), ("right", right)):
        for index, name in enumerate(names):
            y = -10 * (len(names) - 1) + 20 * index
            sign = -1 if side == "left" else 1
            placed[name] = {"x": sign * (half_width + 20), "y": y, "edge_x": sign * half_width,
                            "edge_y": y, "text_x": sign * half_width - sign * 4, "text_y": y - 6,
                            "text_flip": 0 if side == "left" else 1}
    for side, names in (("top", top), ("bottom", bottom)):
        for index, name in enumerate(names):
            x = -20 * (len(names) - 1) + 40 * index
            sign = -1 if side == "top" else 1
            placed[name] = {"x": x, "y": sign * (half_height + 20), "edge_x": x,
                            "edge_y": sign * half_height, "text_x": x + 3,
                            "text_y": sign * half_height - (14 if sign > 0 else -2), "text_flip": 0}
    pins = [dict(placed[port], name=port, direction=directions[port]) for port in ports]
    return pins, half_width, half_height


def symbol(ports, directions, banner):
    pins, half_width, half_height = symbol_pins(ports, directions)
    return _environment().get_template("block.sym.j2").render(
        pins=pins, half_width=half_width, half_height=half_height, banner=banner)


def render(sizing_path, out_dir):
    sizing = load_sizing(sizing_path)
    topology = topology_of(sizing, str(sizing_path))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    banner = f"generated by lapse/render.py from {Path(sizing_path).name}; do not edit"
    written = []
    units = sizing[topology.SECTION]

    drawn = set()
    for gate, cell in topology.CELLS.items():
        if cell in drawn:
            continue
        drawn.add(cell)
        written.append(_write(out_dir / f"{cell}.sch",
                              cell_schematic(topology, cell, units[gate], banner)))
        written.append(_write(out_dir / f"{cell}.sym",
                              symbol(topology.CELL_PORTS, _directions(topology.CELL_KINDS), banner)))

    top = sizing["cell"]
    text = cells_schematic(topology, banner) if topology.CELLS else devices_schematic(topology, units, banner)
    written.append(_write(out_dir / f"{top}.sch", text))
    written.append(_write(out_dir / f"{top}.sym",
                          symbol(topology.PORTS, _directions(topology.PORT_KINDS), banner)))
    return written


def _write(path, text):
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lapse.render", description=__doc__)
    parser.add_argument("sizing", help="sizing.json of the comparator, or the column's file")
    parser.add_argument("--column", action="store_true", help="the file describes a column")
    parser.add_argument("--out", help="folder for the .sch and .sym files (default: beside sizing)")
    args = parser.parse_args(argv)
    try:
        draw = render_column if args.column else render
        paths = draw(args.sizing, args.out or Path(args.sizing).parent)
    except SizingError as error:
        print(f"lapse render: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
