"""Reading and checking a comparator's YAML specification.

Quantities are written with their units as strings ("1.8 V", "10 fF", "500 MHz"), with
an SI prefix of f p n u m k M G, and come back as floats in V, F, Hz, s and degC. Row
limits come back in the row's own unit (ps, mV, um2, fJ), as signoff's limits files
write them. Every SpecError names the file and the key.

A row whose statistic is 3sigma bounds a signed figure about zero, so its min must be
negative and its max positive. Every other row bounds a magnitude (a delay, an area, an
energy, a kickback, a sigma): its max must be positive and its min, if any, not negative.
"""

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path
from types import ModuleType

import yaml

from lapse import kit as kits
from lapse import topologies


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str | None
    cap: str | None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    kind: str
    samples: int | None
    statistic: str | None


@dataclass(frozen=True)
class Spec:
    name: str
    path: Path
    kit: ModuleType
    topology: ModuleType
    vdd: float
    vcm: float
    vcm_range: tuple
    cload: float
    ccolumn: float
    clock_hz: float
    period: float
    phases: dict = field(hash=False)
    input_delay: float
    margin: float
    corners: tuple
    rows: tuple
    # corners at which the sizing draws its mismatch samples, the typical one first
    mismatch_corners: tuple = ()
    # samples that sign-off draws at the mismatch corners other than the typical one
    mismatch_samples: int | None = None

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(
            f"{self.path}: corners: no corner named {name!r} "
            f"(known: {', '.join(corner.name for corner in self.corners)})")


TOP_KEYS = ("kit", "topology", "supply", "common_mode", "common_mode_range", "load", "column",
            "delay_input", "clock_rate", "phases", "margin", "corners", "rows")
TOP_OPTIONAL = ("mismatch_corners", "mismatch_samples")
# besides the phases that the topology names, the edge time of its clocks
EDGE_KEY = "edge"
CORNER_KEYS = ("name", "process", "temp", "vdd")
CORNER_OPTIONAL = ("res", "cap")
ROW_KEYS = ("name", "figure", "unit", "kind")
ROW_OPTIONAL = ("min", "max", "samples", "statistic")
KINDS = ("binding", "stretch")
STATISTICS = ("sigma", "3sigma")

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
# Base units, longest first so that "m2" is tried before a one-letter unit; degC takes
# no prefix, and the prefix of m2 counts twice (1 um2 = 1e-12 m2).
UNITS = ("degC", "Hz", "m2", "V", "F", "s", "J")
_NUMBER = re.compile(r"\s*([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)\s*(\S*)\s*")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_FIGURE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\.[A-Za-z_][A-Za-z0-9_]*")


def parse_unit(text):
    """(base unit, power of ten) of a unit such as 'fF', 'MHz' or 'um2', or None."""
    for base in UNITS:
        if text.endswith(base):
            prefix = text[:-len(base)]
            if base == "degC":
                return (base, 0) if prefix == "" else None
            if prefix in PREFIXES:
                return base, PREFIXES[prefix] * (2 if base == "m2" else 1)
            return None
    return None


def load_spec(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: the specification is not UTF-8 text") from None
    try:
        data = yaml.load(text, Loader=_UniqueKeyLoader)
    except _DuplicateKey as error:
        raise SpecError(f"{path}: line {error.line}: key {error.key!r} appears twice") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark is not None else ""
        problem = getattr(error, "problem", None) or str(error)
        raise SpecError(f"{path}: not valid YAML{where}: {problem}") from None
    return _Reader(path).spec(data)


class _DuplicateKey(Exception):
    def __init__(self, key, line):
        super().__init__(key)
        self.key, self.line = key, line


class _UniqueKeyLoader(yaml.SafeLoader):
    """The safe loader, refusing a key given twice in one mapping."""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            try:
                duplicate = key in seen
            except TypeError:
                continue  # an unhashable key, which the base class reports
            if duplicate:
                raise _DuplicateKey(key, key_node.start_mark.line + 1)
            seen.add(key)
        return super().construct_mapping(node, deep=deep)


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, where, message):
        raise SpecError(f"{self.path}: {where}: {message}")

    # Structure

    def mapping(self, value, where, required, optional=()):
        if not isinstance(value, dict):
            self.fail(where, f"must be a mapping of {', '.join(required)}")
        for key in value:
            if key not in required and key not in optional:
                known = ", ".join(sorted((*required, *optional)))
                self.fail(_join(where, key), f"unknown key (known: {known})")
        for key in required:
            if key not in value:
                self.fail(_join(where, key), "missing")
        return value

    def string(self, value, where, choices=None, pattern=None):
        if not isinstance(value, str):
            self.fail(where, f"must be a string, not {value!r}")
        if choices is not None and value not in choices:
            self.fail(where, f"unknown {where.rsplit('.', 1)[-1]} {value!r} "
                             f"(known: {', '.join(choices)})")
        if pattern is not None and not pattern.fullmatch(value):
            self.fail(where, f"{value!r} is not a name of letters, digits and underscores"
                      + (" with one dot" if pattern is _FIGURE else ""))
        return value

    def number(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"must be a plain number, not {value!r}")
        return value

    def quantity(self, value, where, base):
        """The quantity as an exact Decimal in the base unit (V, F, Hz, s, J, m2, degC)."""
        example = f"'1 {base}'"
        if not isinstance(value, str):
            self.fail(where, f"must be a number with its unit in {base} as a string, "
                             f"as {example}, not {value!r}")
        match = _NUMBER.fullmatch(value)
        if match is None:
            self.fail(where, f"{value!r} is not a number and a unit, as {example}")
        number, unit = match.groups()
        if unit == "":
            self.fail(where, f"{value!r} has no unit; it is in {base}")
        parsed = parse_unit(unit)
        if parsed is None:
            prefixes = "" if base == "degC" else (
                f", with a prefix of {' '.join(prefix for prefix in PREFIXES if prefix)}")
            self.fail(where, f"unknown unit {unit!r} in {value!r}; it is in {base}{prefixes}")
        if parsed[0] != base:
            self.fail(where, f"{value!r} is in {parsed[0]}, not {base}")
        try:
            quantity = Decimal(number).scaleb(parsed[1])
        except InvalidOperation:
            self.fail(where, f"{value!r} is not a number and a unit, as {example}")
        if quantity != 0 and not -300 < quantity.adjusted() < 300:
            self.fail(where, f"{value!r} is out of range")
        return quantity

    def positive(self, value, where, base):
        quantity = self.quantity(value, where, base)
        if quantity <= 0:
            self.fail(where, f"must be positive, not {value!r}")
        return quantity

    # The specification

    def spec(self, data):
        if not isinstance(data, dict):
            raise SpecError(f"{self.path}: the top level must be a mapping of "
                            f"{', '.join(TOP_KEYS)}")
        self.mapping(data, "", TOP_KEYS, TOP_OPTIONAL)

        kit_name = self.string(data["kit"], "kit")
        try:
            kit = kits.get_kit(kit_name)
        except ValueError as error:
            self.fail("kit", str(error))
        topology_name = self.string(data["topology"], "topology", pattern=_NAME)
        try:
            topology = topologies.get_topology(topology_name)
        except ValueError as error:
            self.fail("topology", str(error))

        vdd = self.positive(data["supply"], "supply", "V")
        vcm = self.positive(data["common_mode"], "common_mode", "V")
        if vcm >= vdd:
            self.fail("common_mode", f"{data['common_mode']!r} is not inside the supply")
        vcm_range = self.vcm_range(data["common_mode_range"], vdd, vcm)
        cload = self.positive(data["load"], "load", "F")
        ccolumn = self.positive(data["column"], "column", "F")
        input_delay = self.positive(data["delay_input"], "delay_input", "V")
        if input_delay >= vdd:
            self.fail("delay_input", f"{data['delay_input']!r} is not smaller than the supply")

        clock = self.positive(data["clock_rate"], "clock_rate", "Hz")
        period = 1 / clock
        phases = self.phases(data["phases"], period, data["clock_rate"], topology)

        margin = self.number(data["margin"], "margin")
        if not 0 <= margin < 1:
            self.fail("margin", f"must be a fraction from 0 up to 1, not {margin!r}")

        corners = self.corners(data["corners"], kit)
        rows = self.rows(data["rows"])
        mismatch_corners = self.mismatch_corners(data.get("mismatch_corners"), corners)
        mismatch_samples = data.get("mismatch_samples")
        if "mismatch_samples" in data:
            if isinstance(mismatch_samples, bool) or not isinstance(mismatch_samples, int) or mismatch_samples < 2:
                self.fail("mismatch_samples", f"must be a whole number of at least 2, not {mismatch_samples!r}")
            if len(mismatch_corners) < 2:
                self.fail("mismatch_samples", "needs mismatch corners besides the typical one")
        elif len(mismatch_corners) > 1:
            self.fail("mismatch_samples", "missing; it goes with mismatch corners besides the typical one")
        return Spec(
            name=self.path.stem, path=self.path, kit=kit, topology=topology,
            vdd=float(vdd), vcm=float(vcm), vcm_range=vcm_range, cload=float(cload),
            ccolumn=float(ccolumn), clock_hz=float(clock), period=float(period),
            phases={key: float(value) for key, value in phases.items()},
            input_delay=float(input_delay), margin=float(margin), corners=corners, rows=rows,
            mismatch_corners=mismatch_corners, mismatch_samples=mismatch_samples)

    def mismatch_corners(self, value, corners):
        where = "mismatch_corners"
        typical = corners[0].name
        if value is None:
            return (typical,)
        if not isinstance(value, list) or not value:
            self.fail(where, f"must be a list of corner names, not {value!r}")
        known = [corner.name for corner in corners]
        for index, name in enumerate(value):
            if not isinstance(name, str) or name not in known:
                self.fail(f"{where}[{index}]", f"no corner named {name!r} "
                                               f"(known: {', '.join(known)})")
            if name in value[:index]:
                self.fail(f"{where}[{index}]", f"{name!r} is named twice")
        if value[0] != typical:
            self.fail(where, f"must start with the typical corner {typical!r}, "
                             f"where the rows' own samples run")
        return tuple(value)

    def vcm_range(self, value, vdd, vcm):
        where = "common_mode_range"
        if not isinstance(value, list) or len(value) != 2:
            self.fail(where, f"must be a list of two voltages, lowest first, not {value!r}")
        low, high = (self.quantity(item, f"{where}[{index}]", "V")
                     for index, item in enumerate(value))
        if not 0 <= low < high <= vdd:
            self.fail(where, f"{value!r} must rise from its first to its second voltage "
                             "within 0 V and the supply")
        if not low <= vcm <= high:
            self.fail(where, f"{value!r} does not hold the common mode")
        return float(low), float(high)

    def phases(self, value, period, rate, topology):
        keys = (*topology.PHASES, EDGE_KEY)
        if isinstance(value, dict):
            for key in value:
                if key not in keys:
                    self.fail(f"phases.{key}", f"unknown key; the {topology.NAME} topology has "
                                               f"no such phase (known: {', '.join(keys)})")
        self.mapping(value, "phases", keys)
        phases = {key: self.positive(value[key], f"phases.{key}", "s") for key in keys}
        total = sum(phases[key] for key in topology.PHASES)
        if abs(total - period) > period * Decimal("1e-6"):
            self.fail("phases", f"{topologies.phase_list(topology)} add up to "
                                f"{float(total) * 1e9:g} ns, not the period of "
                                f"{float(period) * 1e9:g} ns (1/{rate})")
        return phases

    def corners(self, value, kit):
        if not isinstance(value, list) or not value:
            self.fail("corners", "must be a list of at least one corner")
        processes = getattr(kit, "PROCESSES", ("tt", "ss", "ff", "sf", "fs"))
        rc_corners = getattr(kit, "RC_CORNERS", ("high", "low"))
        corners, first = [], {}
        for index, item in enumerate(value):
            where = self.item_name(item, "corners", index)
            self.mapping(item, where, CORNER_KEYS, CORNER_OPTIONAL)
            name = item["name"]
            if name in first:
                self.fail(where, f"the name is given twice, as corners {first[name]} and {index}")
            first[name] = index
            temp = self.quantity(item["temp"], f"{where}.temp", "degC")
            if temp <= Decimal("-273.15"):
                self.fail(f"{where}.temp", f"{item['temp']!r} is below absolute zero")
            corners.append(Corner(
                name=name,
                process=self.string(item["process"], f"{where}.process", processes),
                temp=float(temp),
                vdd=float(self.positive(item["vdd"], f"{where}.vdd", "V")),
                res=self.optional_string(item, "res", where, rc_corners),
                cap=self.optional_string(item, "cap", where, rc_corners)))
        return tuple(corners)

    def rows(self, value):
        if not isinstance(value, list) or not value:
            self.fail("rows", "must be a list of at least one row")
        rows, first = [], {}
        for index, item in enumerate(value):
            where = self.item_name(item, "rows", index)
            self.mapping(item, where, ROW_KEYS, ROW_OPTIONAL)
            name = item["name"]
            if name in first:
                self.fail(where, f"the name is given twice, as rows {first[name]} and {index}")
            first[name] = index
            rows.append(self.row(item, where))
        return tuple(rows)

    def row(self, item, where):
        unit = self.string(item["unit"], f"{where}.unit")
        parsed = parse_unit(unit)
        if parsed is None or parsed[0] == "degC":
            self.fail(f"{where}.unit", f"unknown unit {unit!r} (as ps, mV, um2, fJ)")
        base, power = parsed
        figure = self.string(item["figure"], f"{where}.figure", pattern=_FIGURE)
        if not figure.endswith(f"_{unit}"):
            self.fail(f"{where}.figure", f"{figure!r} does not end in the row's unit '_{unit}'")
        kind = self.string(item["kind"], f"{where}.kind", KINDS)

        limits = {}
        for key in ("min", "max"):
            if key in item:
                limits[key] = self.quantity(item[key], f"{where}.{key}", base).scaleb(-power)
        if not limits:
            self.fail(where, "needs a min or a max")

        samples = item.get("samples")
        statistic = item.get("statistic")
        if samples is not None:
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                self.fail(f"{where}.samples", f"must be a whole number of at least 2, "
                                              f"not {samples!r}")
        if statistic is not None:
            self.string(statistic, f"{where}.statistic", STATISTICS)
        if (samples is None) != (statistic is None):
            self.fail(where, "samples and statistic go together")

        low, high = limits.get("min"), limits.get("max")
        if statistic == "3sigma":
            for key in ("min", "max"):
                if key not in limits:
                    self.fail(f"{where}.{key}", "missing; a 3sigma row bounds its figure "
                                                "about zero from both sides")
            if not low < 0:
                self.fail(f"{where}.min", f"must be negative, not {item['min']!r}")
            if not high > 0:
                self.fail(f"{where}.max", f"must be positive, not {item['max']!r}")
        else:
            if high is not None and not high > 0:
                self.fail(f"{where}.max", f"must be positive, not {item['max']!r}, "
                                          "as the row bounds a magnitude")
            if low is not None and low < 0:
                self.fail(f"{where}.min", f"must not be negative, not {item['min']!r}, "
                                          "as the row bounds a magnitude")
            if low is not None and high is not None and not low < high:
                self.fail(where, f"min {item['min']!r} is not below max {item['max']!r}")
        return Row(name=item["name"], figure=figure,
                   min=None if low is None else float(low),
                   max=None if high is None else float(high),
                   unit=unit, kind=kind, samples=samples, statistic=statistic)

    def item_name(self, item, where, index):
        """corners.<name> for an item with a good name, corners[index] otherwise."""
        if not isinstance(item, dict):
            self.fail(f"{where}[{index}]", f"must be a mapping, not {item!r}")
        if "name" not in item:
            self.fail(f"{where}[{index}].name", "missing")
        self.string(item["name"], f"{where}[{index}].name", pattern=_NAME)
        return f"{where}.{item['name']}"

    def optional_string(self, item, key, where, choices):
        if key not in item:
            return None
        return self.string(item[key], f"{where}.{key}", choices)


def _join(where, key):
    return f"{where}.{key}" if where else str(key)
