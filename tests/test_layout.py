"""The Magic layout generator refuses a sizing file it cannot draw.

Each case copies layout/ and one sizing file into a fresh root, runs the
generator there as `make layout` does, and expects exit status 1, the reason
on stderr and no GDS. One case with the committed sizing shows that the same
harness does build a GDS, and one extraction of the input pair shows each of
its four devices at its own size.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/nand2_comparator/sizing.json"
CASES = Path(__file__).resolve().parent / "cases"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"

def _run_generator(root: Path, sizing_text: str | None):
    shutil.copytree(ROOT / "layout", root / "layout")
    design = root / "designs/nand2_comparator"
    design.mkdir(parents=True)
    if sizing_text is not None:
        (design / "sizing.json").write_text(sizing_text)
    assert shutil.which("magic"), "magic is not on PATH"
    assert MAGICRC.is_file(), f"{MAGICRC} is missing: PDK_ROOT must name the kit folder"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/nand2_comparator.tcl"],
        cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
    )
    return result, root / "build/layout/nand2_comparator.gds"


def _edited(changes):
    sizing = json.loads(SIZING.read_text())
    for (gate, kind, key), value in changes.items():
        sizing["gates"][gate][kind][key] = value
    return json.dumps(sizing, indent=2)


def _pair_sized(devices):
    sizing = json.loads(SIZING.read_text())
    for gate in ("I0", "I1"):
        sizing["gates"][gate] = json.loads(json.dumps(devices))
    return sizing


def test_committed_sizing_builds_a_gds(tmp_path):
    result, gds = _run_generator(tmp_path, SIZING.read_text())
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0
    assert "nand2_comparator:" in result.stdout


@pytest.mark.parametrize(
    "text, reason",
    [
        (None, r"sizing\.json is missing or unreadable"),
        ((CASES / "sizing_truncated.json").read_text(), r"is not valid JSON"),
        ('{"cell": "nand2_comparator"}', r'has no "gates" object'),
    ],
    ids=["missing", "truncated", "no_gates"],
)
def test_unreadable_sizing_fails(tmp_path, text, reason):
    result, gds = _run_generator(tmp_path, text)
    assert result.returncode == 1
    assert "nand2_comparator layout failed" in result.stderr
    assert re.search(reason, result.stderr), result.stderr
    assert not gds.exists()


# Each change is one step of the 5 nm grid past a kit minimum, or a value of the
# wrong type. I2 and I3 are changed together so that only the limit is tested.
@pytest.mark.parametrize(
    "changes, reason",
    [
        ({("I2", "nmos", "w"): 0.415, ("I3", "nmos", "w"): 0.415}, r"I2 nmos finger width 0\.415 um is under 0\.42"),
        ({("I0", "nmos_in", "w"): 0.835, ("I0", "nmos_in", "nf"): 2, ("I1", "nmos_in", "w"): 0.835,
          ("I1", "nmos_in", "nf"): 2}, r"I0 nmos_in finger width 0\.4175 um is under 0\.42"),
        ({("I6", "pmos", "l"): 0.145, ("I7", "pmos", "l"): 0.145}, r"I6 pmos length 0\.145 um is under 0\.15"),
        ({("I4", "nmos", "nf"): 1.5, ("I5", "nmos", "nf"): 1.5}, r"I4 nmos nf must be a positive whole number"),
        ({("I2", "pmos", "w"): "wide", ("I3", "pmos", "w"): "wide"}, r'I2 pmos needs a number for "w"'),
    ],
    ids=["finger_w", "finger_w_nf2", "pmos_l", "nf_fraction", "w_text"],
)
def test_size_past_a_limit_fails(tmp_path, changes, reason):
    result, gds = _run_generator(tmp_path, _edited(changes))
    assert result.returncode == 1
    assert re.search(reason, result.stderr), result.stderr
    assert not gds.exists()


# The input pair's four devices: each entry is read and checked on its own, and
# I0 and I1 must agree on finger counts because their input rows meet at x = 0.
TRIAL = {"nmos_clk": {"w": 1.0, "l": 0.15, "nf": 1}, "nmos_in": {"w": 5.18, "l": 0.43, "nf": 2},
         "pmos_clk": {"w": 0.955, "l": 0.15, "nf": 1}, "pmos_in": {"w": 0.42, "l": 2.0, "nf": 1}}


# each edit is (gate, device, key, value); no key replaces the entry, no value drops it
def _pair_case(edits):
    sizing = _pair_sized(TRIAL)
    for gate, device, key, value in edits:
        entries = sizing["gates"][gate]
        if key is None and value is None:
            del entries[device]
        elif key is None:
            entries[device] = value
        else:
            entries[device][key] = value
    return json.dumps(sizing, indent=2)


@pytest.mark.parametrize(
    "edits, reason",
    [
        ([("I0", "nmos_clk", None, None)], r"has no I0 nmos_clk entry"),
        ([("I1", "pmos_in", "l", "2.0um")], r'I1 pmos_in needs a number for "l"'),
        ([("I0", "nmos_clk", None, 0.42)], r'I0 nmos_clk needs a number for "w"'),
        ([(gate, "pmos_clk", key, value) for gate in ("I0", "I1") for key, value in (("w", 0.835), ("nf", 2))],
         r"I0 pmos_clk finger width 0\.4175 um is under 0\.42"),
        ([("I1", "nmos_in", "w", 10.36), ("I1", "nmos_in", "nf", 4)],
         r"I0 and I1 need the same nmos_in finger count, not 2 and 4"),
    ],
    ids=["no_clock_nmos", "garbled_l", "garbled_entry", "pmos_finger_w", "unequal_fingers"],
)
def test_pair_entry_refused(tmp_path, edits, reason):
    result, gds = _run_generator(tmp_path, _pair_case(edits))
    assert result.returncode == 1
    assert re.search(reason, result.stderr), result.stderr
    assert not gds.exists()


EXTRACT = """\
load nand2_i01
extract all
ext2spice hierarchy off
ext2spice -o pair.spice
quit -noprompt
"""


def test_pair_devices_keep_their_own_sizes(tmp_path):
    result, gds = _run_generator(tmp_path, _pair_case([]))
    assert result.returncode == 0, result.stderr
    out = tmp_path / "build/layout"
    (out / "extract.tcl").write_text(EXTRACT)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                   cwd=out, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                   check=True)

    # gate nets of the fingers of each model and size; a device line reads
    # name, drain, gate, source, bulk, model, then its sizes
    gates = {}
    for line in (out / "pair.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet_01v8" in line:
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            key = (fields[5], round(float(sizes["w"]), 3), round(float(sizes["l"]), 3))
            gates.setdefault(key, []).append(fields[2])

    # a finger for each row of each device on both sides, at W over nf and L
    nets = {}
    for device, entry in TRIAL.items():
        model = "sky130_fd_pr__" + ("nfet_01v8" if device.startswith("n") else "pfet_01v8")
        key = (model, round(entry["w"] / entry["nf"], 3), entry["l"])
        assert len(gates.get(key, [])) == 2 * entry["nf"], (device, gates)
        nets[device] = set(gates[key])
    assert sum(len(found) for found in gates.values()) == 2 * sum(entry["nf"] for entry in TRIAL.values())

    # the nMOS and pMOS of each input share a gate, and the two sides do not
    assert len(nets["nmos_in"]) == 2 and nets["nmos_in"] == nets["pmos_in"]
    assert len(nets["nmos_clk"]) == 2 and nets["nmos_clk"] == nets["pmos_clk"]
