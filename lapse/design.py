"""Reading and checking a comparator's sizing file."""

import json
from pathlib import Path

from lapse import topologies
from lapse.kit import sky130

DEVICE_KEYS = {"w", "l", "nf"}


class SizingError(ValueError):
    pass


def _read_json(path, what):
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the {what} file ({error.strerror})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None


def load_sizing(path, kit=sky130):
    path = Path(path)
    sizing = _read_json(path, "sizing")
    check_sizing(sizing, kit, str(path))
    return sizing


def topology_of(sizing, where="sizing"):
    """The topology that a sizing's cell names."""
    try:
        return topologies.get_topology(sizing.get("cell"))
    except ValueError as error:
        raise SizingError(f"{where}: cell: {error}") from None


def check_sizing(sizing, kit=sky130, where="sizing"):
    if not isinstance(sizing, dict):
        raise SizingError(f"{where}: the top level must be an object")
    if "cell" not in sizing:
        raise SizingError(f"{where}: missing key 'cell'")
    topology = topology_of(sizing, where)
    section = topology.SECTION
    for key in ("clock", section):
        if key not in sizing:
            raise SizingError(f"{where}: missing key '{key}'")

    clock = sizing["clock"]
    keys = topologies.clock_keys(topology)
    missing = set(keys) - set(clock)
    if missing:
        raise SizingError(f"{where}: clock lacks {', '.join(sorted(missing))}")
    extra = set(clock) - set(keys)
    if extra:
        raise SizingError(f"{where}: clock has no key {', '.join(sorted(extra))} in the "
                          f"{topology.NAME} topology; its keys are {', '.join(keys)}")
    for key in sorted(keys):
        if not _is_number(clock[key]) or clock[key] <= 0:
            raise SizingError(f"{where}: clock.{key} must be a positive number")
    phases = sum(clock[f"{phase}_ns"] for phase in topology.PHASES)
    if abs(phases - clock["period_ns"]) > 1e-9:
        raise SizingError(
            f"{where}: {topologies.phase_list(topology)} add up to {phases:g} ns, not the "
            f"period of {clock['period_ns']:g} ns")

    units = sizing[section]
    if not isinstance(units, dict) or sorted(units) != sorted(topology.UNITS):
        raise SizingError(f"{where}: {section} must be exactly {', '.join(topology.UNITS)}")
    for unit in topology.UNITS:
        keys = topology.device_keys(unit)
        if keys is None:
            _check_device(units[unit], kit.DEVICES[topology.device_kind(unit)], kit,
                          f"{where}: {unit}")
            continue
        if not isinstance(units[unit], dict):
            raise SizingError(f"{where}: {unit} must be an object")
        for key, (kind, _) in keys.items():
            device = units[unit].get(key)
            if device is None:
                raise SizingError(f"{where}: {unit} has no {key}")
            _check_device(device, kit.DEVICES[kind], kit, f"{where}: {unit}.{key}")
        extra = set(units[unit]) - set(keys)
        if extra:
            raise SizingError(f"{where}: {unit} has no device named {', '.join(sorted(extra))}; "
                              f"its entries are {', '.join(keys)}")
    for first, second in topology.PAIRS:
        if units[first] != units[second]:
            raise SizingError(f"{where}: {first} and {second} must be sized equal")


def _check_device(device, limits, kit, where):
    if not isinstance(device, dict) or set(device) != DEVICE_KEYS:
        raise SizingError(f"{where}: keys must be exactly w, l, nf")
    width, length, fingers = device["w"], device["l"], device["nf"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SizingError(f"{where}: nf must be a whole number of at least 1")
    for name, value in (("w", width), ("l", length)):
        if not _is_number(value):
            raise SizingError(f"{where}: {name} must be a number in um")
        if kit.grid_steps(value) is None:
            raise SizingError(f"{where}: {name} = {value} um is off the {kit.GRID_UM} um grid")
    if length < limits["l_min_um"] - 1e-9:
        raise SizingError(f"{where}: l = {length} um is under the minimum of {limits['l_min_um']} um")
    finger = width / fingers
    if kit.grid_steps(finger) is None:
        raise SizingError(f"{where}: a finger of {finger:g} um is off the {kit.GRID_UM} um grid")
    if finger < limits["w_min_um"] - 1e-9:
        raise SizingError(
            f"{where}: a finger of {finger:g} um is under the minimum width of {limits['w_min_um']} um")


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# Devices that the read-out column may use, with the kit's least W and L (um)
COLUMN_MODELS = {
    "nfet_01v8": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "nfet_01v8_lvt": (0.42, 0.15),
    "pfet_01v8_lvt": (0.42, 0.35),
}
COLUMN_GROUPS = ("row_driver", "switch", "switch_driver")


def load_column(path, kit=sky130):
    path = Path(path)
    column = _read_json(path, "column")
    check_column(column, kit, str(path))
    return column


def check_column(column, kit=sky130, where="column"):
    if not isinstance(column, dict):
        raise SizingError(f"{where}: the top level must be an object")
    for key in ("cell", "rows", "ports", "capacitor") + COLUMN_GROUPS:
        if key not in column:
            raise SizingError(f"{where}: missing key '{key}'")

    rows = column["rows"]
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise SizingError(f"{where}: rows must be a whole number of at least 1")
    expected = ["COL", "VRST", "RST"] + [f"ROW{row}" for row in range(rows)] + ["VDD", "VSS"]
    if column["ports"] != expected:
        raise SizingError(f"{where}: ports must be {' '.join(expected)}")

    capacitor = column["capacitor"]
    if not isinstance(capacitor, dict) or capacitor.get("model") != "cap_mim_m3_1":
        raise SizingError(f"{where}: the capacitor must be a cap_mim_m3_1")
    for name in ("w", "l"):
        value = capacitor.get(name)
        if not _is_number(value) or kit.grid_steps(value) is None or value < 1.0:
            raise SizingError(f"{where}: capacitor.{name} must be at least 1 um, on the grid")

    for group in COLUMN_GROUPS:
        devices = column[group]
        if not isinstance(devices, dict) or set(devices) != {"nmos", "pmos"}:
            raise SizingError(f"{where}: {group} must hold exactly an nmos and a pmos")
        for kind, device in devices.items():
            label = f"{where}: {group}.{kind}"
            if not isinstance(device, dict) or set(device) != DEVICE_KEYS | {"model"}:
                raise SizingError(f"{label}: keys must be exactly model, w, l, nf")
            model = device["model"]
            if model not in COLUMN_MODELS or model[0] != kind[0]:
                raise SizingError(f"{label}: {model!r} is not a {kind} that the column may use")
            w_min, l_min = COLUMN_MODELS[model]
            limits = {"w_min_um": w_min, "l_min_um": l_min}
            _check_device({key: device[key] for key in DEVICE_KEYS}, limits, kit, label)
