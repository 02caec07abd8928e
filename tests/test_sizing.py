import copy
import json
from pathlib import Path

import pytest

from lapse import render
from lapse.design import SizingError, check_sizing, load_sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/nand2_comparator/sizing.json"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def sizing():
    return json.loads(SIZING.read_text())


def _set_both(sizing, pair, kind, **values):
    for gate in pair:
        sizing["gates"][gate][kind].update(values)


def test_committed_sizing_is_accepted():
    sizing = load_sizing(SIZING)
    assert sizing["gates"]["I0"] == sizing["gates"]["I1"]


def test_missing_file_fails_with_its_name(tmp_path):
    missing = tmp_path / "sizing.json"
    with pytest.raises(SizingError, match=r"sizing\.json: cannot read"):
        load_sizing(missing)


def test_truncated_file_fails_with_its_line():
    with pytest.raises(SizingError, match=r"sizing_truncated\.json: not valid JSON at line \d+"):
        load_sizing(CASES / "sizing_truncated.json")


def test_render_reports_a_bad_file_and_exits_nonzero(tmp_path, capsys):
    status = render.main([str(CASES / "sizing_truncated.json"), "--out", str(tmp_path)])
    assert status == 1
    assert "not valid JSON" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("first,second,key", [("I0", "I1", "nmos_in"), ("I1", "I0", "pmos_clk"),
                                              ("I6", "I7", "nmos"), ("I7", "I6", "nmos")])
def test_unequal_pair_is_rejected_either_way(sizing, first, second, key):
    sizing["gates"][first][key]["w"] = 2.0
    sizing["gates"][second][key]["w"] = 3.0
    with pytest.raises(SizingError, match=f"{min(first, second)} and {max(first, second)} must be sized equal"):
        check_sizing(sizing)


@pytest.mark.parametrize("kind,key,value", [
    ("nmos", "w", 1.002), ("pmos", "l", 0.151), ("nmos", "l", 0.1525)])
def test_off_grid_size_is_rejected(sizing, kind, key, value):
    _set_both(sizing, ("I2", "I3"), kind, **{key: value})
    with pytest.raises(SizingError, match="off the 0.005 um grid"):
        check_sizing(sizing)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_at_minimum_passes_and_just_under_fails(sizing, kind):
    _set_both(sizing, ("I4", "I5"), kind, w=0.42, nf=1)
    check_sizing(copy.deepcopy(sizing))
    _set_both(sizing, ("I4", "I5"), kind, w=0.415, nf=1)
    with pytest.raises(SizingError, match="under the minimum width of 0.42 um"):
        check_sizing(sizing)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_at_minimum_passes_and_just_under_fails(sizing, kind):
    _set_both(sizing, ("I2", "I3"), kind, l=0.15)
    check_sizing(copy.deepcopy(sizing))
    _set_both(sizing, ("I2", "I3"), kind, l=0.145)
    with pytest.raises(SizingError, match="under the minimum of 0.15 um"):
        check_sizing(sizing)


@pytest.mark.parametrize("key", ["nmos_clk", "nmos_in"])
def test_finger_under_minimum_is_rejected(sizing, key):
    _set_both(sizing, ("I0", "I1"), key, w=0.84, nf=2)
    check_sizing(copy.deepcopy(sizing))
    _set_both(sizing, ("I0", "I1"), key, w=0.83, nf=2)
    with pytest.raises(SizingError, match="finger of 0.415 um is under the minimum"):
        check_sizing(sizing)


@pytest.mark.parametrize("value", [0, -1, 1.5, "2", True])
def test_bad_finger_count_is_rejected(sizing, value):
    _set_both(sizing, ("I6", "I7"), "pmos", nf=value)
    with pytest.raises(SizingError, match="nf must be a whole number"):
        check_sizing(sizing)


def test_missing_gate_and_missing_key_are_named(sizing):
    broken = copy.deepcopy(sizing)
    del broken["gates"]["I5"]
    with pytest.raises(SizingError, match="gates must be exactly"):
        check_sizing(broken)
    broken = copy.deepcopy(sizing)
    del broken["gates"]["I3"]["pmos"]["l"]
    with pytest.raises(SizingError, match=r"I3\.pmos: keys must be exactly w, l, nf"):
        check_sizing(broken)
    broken = copy.deepcopy(sizing)
    del broken["clock"]
    with pytest.raises(SizingError, match="missing key 'clock'"):
        check_sizing(broken)


@pytest.mark.parametrize("key", ["nmos_clk", "nmos_in", "pmos_clk", "pmos_in"])
def test_input_gate_without_one_of_its_devices_is_named(sizing, key):
    for gate in ("I0", "I1"):
        del sizing["gates"][gate][key]
    with pytest.raises(SizingError, match=f"I0 has no {key}"):
        check_sizing(sizing)


def test_input_gate_in_the_shared_form_is_rejected(sizing):
    for gate in ("I0", "I1"):
        sizing["gates"][gate] = copy.deepcopy(sizing["gates"]["I2"])
    with pytest.raises(SizingError, match="I0 has no nmos_clk"):
        check_sizing(sizing)


def test_split_entry_on_another_gate_is_rejected(sizing):
    for gate in ("I4", "I5"):
        sizing["gates"][gate]["nmos_in"] = copy.deepcopy(sizing["gates"][gate]["nmos"])
    with pytest.raises(SizingError, match="I4 has no device named nmos_in"):
        check_sizing(sizing)


@pytest.mark.parametrize("value", [3.0, None, [1, 2]])
def test_device_that_is_not_an_object_is_rejected(sizing, value):
    for gate in ("I0", "I1"):
        sizing["gates"][gate]["pmos_in"] = value
    with pytest.raises(SizingError):
        check_sizing(sizing)


def test_clock_phases_must_fill_the_period(sizing):
    sizing["clock"]["reset_ns"] = round(sizing["clock"]["reset_ns"] - 0.05, 3)
    with pytest.raises(SizingError, match="add up to 1.95 ns, not the period of 2 ns"):
        check_sizing(sizing)


def _drawn(cell, name):
    """W, L and nf of one device of a rendered cell schematic."""
    block = cell.split(f"{{name={name}\n", 1)[1].split("}", 1)[0]
    values = dict(line.split("=", 1) for line in block.splitlines() if line[:2] in ("L=", "W=", "nf"))
    return {"w": float(values["W"]), "l": float(values["L"]), "nf": int(values["nf"])}


def test_rendered_netlist_follows_the_topology(tmp_path):
    render.render(SIZING, tmp_path)
    text = (tmp_path / "nand2_comparator.sch").read_text()
    assert "{name=xI3}" in text
    cell = (tmp_path / "nand2_i23.sch").read_text()
    gate = json.loads(SIZING.read_text())["gates"]["I2"]
    for kind in ("nmos", "pmos"):
        device = gate[kind]
        expected = f"L={device['l']:g}\nW={device['w']:g}\nnf={device['nf']}\n"
        assert cell.count(expected) == 2, f"{kind} of I2 is not drawn twice as {expected!r}"


def test_input_gate_draws_each_device_at_its_own_size(tmp_path, sizing):
    sizes = {"nmos_clk": {"w": 1.0, "l": 0.15, "nf": 1}, "nmos_in": {"w": 6.0, "l": 0.5, "nf": 3},
             "pmos_clk": {"w": 0.8, "l": 0.15, "nf": 1}, "pmos_in": {"w": 0.42, "l": 2.0, "nf": 1}}
    for gate in ("I0", "I1"):
        sizing["gates"][gate] = copy.deepcopy(sizes)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    render.render(path, tmp_path)
    cell = (tmp_path / "nand2_i01.sch").read_text()
    # MN1 and MP1 sit on pin a (CLK), MN2 and MP2 on pin b (the input)
    for name, key in (("MN1", "nmos_clk"), ("MN2", "nmos_in"), ("MP1", "pmos_clk"), ("MP2", "pmos_in")):
        assert _drawn(cell, name) == sizes[key], name


def test_committed_netlist_wires_the_gates_as_the_topology():
    from lapse.topologies import nand2_comparator as topology
    lines = (ROOT / "designs/nand2_comparator/nand2_comparator.spice").read_text().splitlines()
    instances = {line.split()[0][1:]: line.split()[1:] for line in lines if line.startswith("xI")}
    assert set(instances) == set(topology.GATES)
    for gate, nets in topology.GATES.items():
        assert instances[gate] == [*nets, "VDD", "VSS", topology.CELLS[gate]]
