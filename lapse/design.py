"""Reading and checking a comparator's sizing file."""

import json
from pathlib import Path

from lapse.kit import sky130

GATES = [f"I{index}" for index in range(8)]
PAIRS = [("I0", "I1"), ("I2", "I3"), ("I4", "I5"), ("I6", "I7")]
DEVICE_KEYS = {"w", "l", "nf"}
CLOCK_KEYS = {"period_ns", "evaluate_ns", "overlap_ns", "hold_ns", "reset_ns", "edge_ps"}


class SizingError(ValueError):
    pass


def load_sizing(path, kit=sky130):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror})") from None
    try:
        sizing = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None
    check_sizing(sizing, kit, str(path))
    return sizing


def check_sizing(sizing, kit=sky130, where="sizing"):
    if not isinstance(sizing, dict):
        raise SizingError(f"{where}: the top level must be an object")
    for key in ("cell", "clock", "gates"):
        if key not in sizing:
            raise SizingError(f"{where}: missing key '{key}'")

    clock = sizing["clock"]
    missing = CLOCK_KEYS - set(clock)
    if missing:
        raise SizingError(f"{where}: clock lacks {', '.join(sorted(missing))}")
    for key in sorted(CLOCK_KEYS):
        if not _is_number(clock[key]) or clock[key] <= 0:
            raise SizingError(f"{where}: clock.{key} must be a positive number")
    phases = clock["evaluate_ns"] + clock["overlap_ns"] + clock["hold_ns"] + clock["reset_ns"]
    if abs(phases - clock["period_ns"]) > 1e-9:
        raise SizingError(
            f"{where}: evaluate, overlap, hold and reset add up to {phases:g} ns, not the "
            f"period of {clock['period_ns']:g} ns")

    gates = sizing["gates"]
    if sorted(gates) != GATES:
        raise SizingError(f"{where}: gates must be exactly {', '.join(GATES)}")
    for gate in GATES:
        for kind in ("nmos", "pmos"):
            device = gates[gate].get(kind)
            if device is None:
                raise SizingError(f"{where}: {gate} has no {kind}")
            _check_device(device, kit.DEVICES[kind], kit, f"{where}: {gate}.{kind}")
    for first, second in PAIRS:
        if gates[first] != gates[second]:
            raise SizingError(f"{where}: {first} and {second} must be sized equal")


def _check_device(device, limits, kit, where):
    if set(device) != DEVICE_KEYS:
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
