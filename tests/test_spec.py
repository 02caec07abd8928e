"""The YAML specification: the committed one against the locked limits, and each rejection."""
import tomllib
from pathlib import Path

import pytest
import yaml

from lapse.kit import sky130
from lapse.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs/nand2_comparator.yaml"
DOUBLE_TAIL = ROOT / "specs/double_tail.yaml"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def data():
    return yaml.safe_load(SPEC.read_text())


def _write(tmp_path, data):
    path = tmp_path / "spec_test.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def _rejected(path, key):
    """The SpecError of path, whose message starts with the file and the key."""
    with pytest.raises(SpecError) as info:
        load_spec(path)
    message = str(info.value)
    assert message.startswith(f"{path}: {key}: "), message
    return message


def _row(data, name):
    return next(row for row in data["rows"] if row["name"] == name)


# The committed specification

@pytest.mark.parametrize("design", ["nand2_comparator", "double_tail"])
def test_committed_spec_matches_the_locked_limits(design):
    spec = load_spec(ROOT / f"specs/{design}.yaml")
    limits = tomllib.loads((ROOT / f"signoff/{design}.limits.toml").read_text())
    assert spec.topology.NAME == design
    assert spec.kit is sky130 and limits["kit"] == "sky130"

    assert len(spec.corners) == len(limits["corner"]) == 21
    for corner, locked in zip(spec.corners, limits["corner"], strict=True):
        assert (corner.name, corner.process, corner.temp, corner.vdd, corner.res, corner.cap) == (
            locked["name"], locked["process"], locked["temp"], locked["vdd"],
            locked.get("res"), locked.get("cap"))

    assert len(spec.rows) == len(limits["spec"]) == 8
    for row, locked in zip(spec.rows, limits["spec"], strict=True):
        assert (row.name, row.figure, row.min, row.max, row.unit) == (
            locked["name"], locked["figure"], locked.get("min"), locked.get("max"), locked["unit"])
        assert row.kind == ("stretch" if locked.get("stretch", False) else "binding"), row.name
        assert (row.samples, row.statistic) == (locked.get("samples"), locked.get("statistic"))


def test_committed_spec_values_in_si():
    spec = load_spec(SPEC)
    assert (spec.name, spec.topology.NAME) == ("nand2_comparator", "nand2_comparator")
    assert (spec.vdd, spec.vcm, spec.vcm_range) == (1.8, 0.9, (0.7, 1.1))
    assert spec.cload == pytest.approx(10e-15, rel=1e-12)
    assert spec.ccolumn == pytest.approx(200e-15, rel=1e-12)
    assert spec.clock_hz == 500e6 and spec.period == pytest.approx(2e-9, rel=1e-12)
    assert spec.phases == pytest.approx(
        {"evaluate": 0.5e-9, "overlap": 50e-12, "hold": 0.45e-9, "reset": 1e-9, "edge": 20e-12},
        rel=1e-12)
    assert spec.input_delay == pytest.approx(10e-3, rel=1e-12)
    assert spec.margin == 0.1


def test_corner_by_name():
    spec = load_spec(SPEC)
    assert spec.corner("ss_m40_1v62").res == "high"
    with pytest.raises(SpecError, match=r"nand2_comparator\.yaml: corners: no corner named 'xx_1'"):
        spec.corner("xx_1")


def test_small_case_loads():
    spec = load_spec(CASES / "spec_small.yaml")
    assert [corner.name for corner in spec.corners] == ["tt_27_1v80", "ss_125_1v62"]


def test_limit_in_another_prefix_comes_back_in_the_rows_unit(tmp_path, data):
    _row(data, "delay")["max"] = "0.6 ns"
    _row(data, "area")["max"] = "3e-10 m2"
    spec = load_spec(_write(tmp_path, data))
    assert spec.rows[0].max == pytest.approx(600, rel=1e-12)
    assert spec.rows[4].max == pytest.approx(300, rel=1e-12)


# Rejections

def test_missing_file(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(SpecError, match=r"absent\.yaml: cannot read the specification"):
        load_spec(path)


def test_garbled_yaml_names_the_line():
    path = CASES / "spec_garbled.yaml"
    with pytest.raises(SpecError, match=r"spec_garbled\.yaml: not valid YAML at line \d+"):
        load_spec(path)


def test_key_given_twice():
    path = CASES / "spec_duplicate_key.yaml"
    with pytest.raises(SpecError, match=r"spec_duplicate_key\.yaml: line 13: key 'margin' appears"):
        load_spec(path)


@pytest.mark.parametrize("case, key, fix", [
    ("spec_nokit.yaml", "kit", ("\nkit: nokit\n", "\nkit: sky130\n")),
    ("spec_load_in_volts.yaml", "load", ("load: 10 V", "load: 10 fF")),
    ("spec_phases_short.yaml", "phases", ("reset: 0.95 ns", "reset: 1.0 ns")),
    ("spec_duplicate_corner.yaml", "corners.tt_27_1v80",
     ("name: tt_27_1v80, process: ss", "name: ss_125_1v62, process: ss")),
    ("spec_unknown_process.yaml", "corners.ss_125_1v62.process", ("process: xx", "process: ss")),
])
def test_case_fails_on_its_key_and_loads_once_mended(tmp_path, case, key, fix):
    path = CASES / case
    _rejected(path, key)
    mended = tmp_path / case
    text = path.read_text()
    assert text.count(fix[0]) == 1
    mended.write_text(text.replace(*fix))
    load_spec(mended)


def test_unknown_kit_is_named():
    assert "unknown kit 'nokit'" in _rejected(CASES / "spec_nokit.yaml", "kit")


def test_wrong_unit_is_named():
    message = _rejected(CASES / "spec_load_in_volts.yaml", "load")
    assert "'10 V' is in V, not F" in message


def test_phases_must_fill_the_period():
    message = _rejected(CASES / "spec_phases_short.yaml", "phases")
    assert "add up to 1.95 ns, not the period of 2 ns" in message


@pytest.mark.parametrize("where, key", [
    ((), "load"), (("phases",), "hold"), (("corners", 2), "vdd"), (("rows", "delay"), "figure"),
    (("rows", "offset_3sigma"), "min")])
def test_missing_key(tmp_path, data, where, key):
    parent = _reach(data, where)
    del parent[key]
    _rejected(_write(tmp_path, data), _key(data, where, key))


@pytest.mark.parametrize("where, key", [
    ((), "supplies"), (("phases",), "precharge"), (("corners", 0), "rc"),
    (("rows", "delay"), "maximum")])
def test_unknown_key(tmp_path, data, where, key):
    _reach(data, where)[key] = "1 V"
    assert "unknown key" in _rejected(_write(tmp_path, data), _key(data, where, key))


@pytest.mark.parametrize("where, key, value", [
    ((), "supply", 1.8), ((), "margin", "0.1"), ((), "corners", {"tt": 1}),
    (("phases",), "edge", 20e-12), (("corners", 1), "process", 3),
    (("rows", "offset_sigma"), "samples", "40"), (("rows", "energy"), "kind", True)])
def test_wrong_type(tmp_path, data, where, key, value):
    _reach(data, where)[key] = value
    _rejected(_write(tmp_path, data), _key(data, where, key))


@pytest.mark.parametrize("where, key, value", [
    ((), "supply", "1.8 fF"), ((), "clock_rate", "500 ns"), ((), "clock_rate", "500 MHZ"),
    ((), "column", "200"), (("phases",), "overlap", "50 pF"), (("corners", 0), "temp", "300 K"),
    (("corners", 0), "vdd", "1.8 mA"), (("rows", "delay"), "max", "600 mV"),
    (("rows", "area"), "max", "300 um")])
def test_wrong_unit(tmp_path, data, where, key, value):
    _reach(data, where)[key] = value
    _rejected(_write(tmp_path, data), _key(data, where, key))


def test_row_unit_must_match_its_figure(tmp_path, data):
    row = _row(data, "energy")
    row["unit"], row["max"] = "pJ", "0.3 pJ"
    assert "'_pJ'" in _rejected(_write(tmp_path, data), "rows.energy.figure")


@pytest.mark.parametrize("row", ["delay", "decision", "offset_sigma", "area", "kickback",
                                 "energy", "vcm_range"])
def test_max_must_be_positive(tmp_path, data, row):
    unit = _row(data, row)["unit"]
    _row(data, row)["max"] = f"0.001 {unit}"
    spec = load_spec(_write(tmp_path, data))
    assert next(r for r in spec.rows if r.name == row).max == pytest.approx(0.001)
    for value in ("-0.001", "0"):
        _row(data, row)["max"] = f"{value} {unit}"
        assert "must be positive" in _rejected(_write(tmp_path, data), f"rows.{row}.max")


def test_min_of_a_magnitude_must_not_be_negative(tmp_path, data):
    _row(data, "delay")["min"] = "0 ps"
    load_spec(_write(tmp_path, data))
    _row(data, "delay")["min"] = "-0.001 ps"
    _rejected(_write(tmp_path, data), "rows.delay.min")


@pytest.mark.parametrize("key, good, bad", [
    ("min", "-0.001 mV", "0.001 mV"), ("max", "0.001 mV", "-0.001 mV")])
def test_three_sigma_bound_straddles_zero(tmp_path, data, key, good, bad):
    _row(data, "offset_3sigma")[key] = good
    load_spec(_write(tmp_path, data))
    _row(data, "offset_3sigma")[key] = bad
    _rejected(_write(tmp_path, data), f"rows.offset_3sigma.{key}")


def test_duplicate_corner_name(tmp_path, data):
    data["corners"][4]["name"] = data["corners"][1]["name"]
    assert "given twice" in _rejected(_write(tmp_path, data), "corners.tt_m40_1v62")


def test_duplicate_row_name(tmp_path, data):
    _row(data, "energy")["name"] = "kickback"
    assert "given twice" in _rejected(_write(tmp_path, data), "rows.kickback")


@pytest.mark.parametrize("process", ["xx", "TT", "t"])
def test_unknown_process(tmp_path, data, process):
    data["corners"][0]["process"] = process
    message = _rejected(_write(tmp_path, data), "corners.tt_27_1v80.process")
    assert f"unknown process '{process}'" in message


def test_unknown_kit_built_from_the_good_file(tmp_path, data):
    data["kit"] = "nokit"
    assert "'nokit'" in _rejected(_write(tmp_path, data), "kit")


def _reach(data, where):
    """The mapping at where: (), ("phases",), ("corners", index) or ("rows", name)."""
    if not where:
        return data
    if where[0] == "rows":
        return _row(data, where[1])
    if where[0] == "corners":
        return data["corners"][where[1]]
    return data[where[0]]


def _key(data, where, key):
    """The key path as the reader names it, corners and rows by their names."""
    if where and where[0] == "corners":
        where = ("corners", data["corners"][where[1]]["name"])
    return ".".join([*where, key])


# Phases of the topology

@pytest.fixture
def double_tail():
    return yaml.safe_load(DOUBLE_TAIL.read_text())


def test_double_tail_takes_evaluate_and_reset():
    spec = load_spec(DOUBLE_TAIL)
    assert spec.phases == pytest.approx({"evaluate": 1e-9, "reset": 1e-9, "edge": 20e-12})


@pytest.mark.parametrize("phase", ["overlap", "hold"])
def test_phase_the_topology_lacks(tmp_path, double_tail, phase):
    double_tail["phases"][phase] = "50 ps"
    message = _rejected(_write(tmp_path, double_tail), f"phases.{phase}")
    assert "double_tail topology has no such phase" in message


def test_nand2_phase_left_out(tmp_path, data):
    del data["phases"]["hold"]
    _rejected(_write(tmp_path, data), "phases.hold")


def test_double_tail_phase_left_out(tmp_path, double_tail):
    del double_tail["phases"]["reset"]
    assert "missing" in _rejected(_write(tmp_path, double_tail), "phases.reset")


@pytest.mark.parametrize("evaluate", ["0.9 ns", "1.1 ns"])
def test_double_tail_phases_off_the_period(tmp_path, double_tail, evaluate):
    double_tail["phases"]["evaluate"] = evaluate
    message = _rejected(_write(tmp_path, double_tail), "phases")
    assert "evaluate and reset add up to" in message and "not the period of 2 ns" in message


def test_unknown_topology(tmp_path, data):
    data["topology"] = "strongarm"
    assert "unknown topology 'strongarm'" in _rejected(_write(tmp_path, data), "topology")


# Mismatch corners

def test_mismatch_corners_default_to_the_typical_one(tmp_path, data):
    del data["mismatch_corners"], data["mismatch_samples"]
    spec = load_spec(_write(tmp_path, data))
    assert spec.mismatch_corners == ("tt_27_1v80",) and spec.mismatch_samples is None


def test_committed_mismatch_corners():
    assert load_spec(SPEC).mismatch_corners == ("tt_27_1v80", "tt_125_1v62", "ff_125_1v62")
    assert load_spec(SPEC).mismatch_samples == 200
    assert load_spec(DOUBLE_TAIL).mismatch_corners == ("tt_27_1v80",)


@pytest.mark.parametrize("value, key, message", [
    (["tt_27_1v80", "nokit_125_1v62"], "mismatch_corners[1]", "no corner named 'nokit_125_1v62'"),
    (["tt_27_1v80", "ff_125_1v62", "ff_125_1v62"], "mismatch_corners[2]", "named twice"),
    (["ff_125_1v62", "tt_27_1v80"], "mismatch_corners", "must start with the typical corner"),
    ([], "mismatch_corners", "must be a list of corner names"),
    ("ff_125_1v62", "mismatch_corners", "must be a list of corner names"),
])
def test_bad_mismatch_corners_fail(tmp_path, data, value, key, message):
    data["mismatch_corners"] = value
    assert message in _rejected(_write(tmp_path, data), key)


@pytest.mark.parametrize("value, message", [
    (1, "must be a whole number of at least 2"),
    (40.5, "must be a whole number of at least 2"),
    (True, "must be a whole number of at least 2"),
    (None, "missing; it goes with mismatch corners"),
])
def test_bad_mismatch_samples_fail(tmp_path, data, value, message):
    if value is None:
        del data["mismatch_samples"]
    else:
        data["mismatch_samples"] = value
    assert message in _rejected(_write(tmp_path, data), "mismatch_samples")


def test_mismatch_samples_without_hot_corners_fail(tmp_path, data):
    del data["mismatch_corners"]
    assert "needs mismatch corners" in _rejected(_write(tmp_path, data), "mismatch_samples")
