"""The read-out as sign-off simulates it: the offset on the two columns against ideal
sources, and the column's step row on a copy with one row's capacitor left out.

These cases run `signoff sim` on a scratch configuration that holds the project's cells
(build the layouts first with `make all`), each in its own run folder under
build/signoff.
"""
import re
import shutil
import subprocess
import tomllib

import pytest

from lapse.benches import ROOT, render_bench
from lapse.design import load_sizing
from lapse.topologies import nand2_comparator as NAND2

CONFIG = ROOT / "signoff/nand2_comparator.toml"
CORNER = "tt_27_1v80"
SAMPLES = 3
# the offset on the columns may differ from the one on ideal sources by this much (mV)
OFFSET_ROOM_MV = 0.3


def cells_part():
    """The project's configuration up to its first bench: the include and the cells."""
    text = CONFIG.read_text()
    return text[:text.index("[[bench]]")]


def signoff_sim(config, bench, *options):
    assert shutil.which("signoff"), "signoff is not on PATH"
    for cell in ("nand2_comparator", "cim_column"):
        layout = ROOT / f"build/layout/{cell}.gds"
        assert layout.is_file(), f"{layout} is missing; run make all first"
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", CORNER, *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    return result.returncode, result.stdout + result.stderr


def run_offsets(config, bench, sim=None):
    """Offsets (mV) of the nominal netlist and of samples 1 to SAMPLES, in that order;
    sim runs signoff sim, by default on the NAND2 comparator's layout."""
    sim = sim or signoff_sim
    runs = ROOT / f"build/signoff/{config.stem}.sim.{bench}/spec/{bench}"
    offsets = []
    for options, folder in ((("--samples", "0"), CORNER),
                            (("--samples", str(SAMPLES)), None)):
        status, log = sim(config, bench, *options)
        assert status == 0, log[-3000:]
        folders = [runs / CORNER] if folder else [runs / f"{CORNER}_sample_{sample}"
                                                   for sample in range(1, SAMPLES + 1)]
        for path in folders:
            text = (path / "run.log").read_text()
            found = re.findall(r"^offset_mV = (\S+)$", text, flags=re.M)
            assert len(found) == 1, f"{path}: offset_mV printed {len(found)} times"
            offsets.append(float(found[0]))
    return offsets


@pytest.fixture(scope="module")
def offset_pairs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("readout")
    clock = load_sizing(ROOT / "designs/nand2_comparator/sizing.json")["clock"]
    for name, columns in (("offset_ideal", False), ("offset_columns", True)):
        deck = render_bench(
            "offset", clock, topology=NAND2, columns=columns,
            netlist=str(ROOT / "designs/nand2_comparator/nand2_comparator.spice"),
            column_netlist=str(ROOT / "designs/cim_column/cim_column.spice"))
        (folder / f"{name}.spice").write_text(deck)
    config = folder / "readout_offset.toml"
    config.write_text(cells_part() + f'''
[[bench]]
name = "offset_ideal"
deck = "{folder / 'offset_ideal.spice'}"

[[bench]]
name = "offset_columns"
deck = "{folder / 'offset_columns.spice'}"
''')
    return list(zip(run_offsets(config, "offset_ideal"), run_offsets(config, "offset_columns")))


def test_columns_come_after_the_comparator_in_the_deck():
    # Mismatch is drawn in the order of the instances, so the comparator's devices must
    # come first for both decks to draw the same comparator.
    clock = load_sizing(ROOT / "designs/nand2_comparator/sizing.json")["clock"]
    deck = render_bench("offset", clock, topology=NAND2, columns=True)
    instances = re.findall(r"^x(\w+) ", deck, flags=re.M)
    assert instances == ["dut", "colp", "colm"]


# At LAPSE's sizing with the offset held at the hot corners the columns move sample 1 by
# 0.49 mV (-7.86 and -7.37 mV) and sample 2 by more than the 0.3 mV allowed (make test of
# 2026-12-27), so the sign-off offset bench runs on the columns.
MISSED = pytest.mark.xfail(strict=True, reason="listed miss: the columns move samples 1 and 2")


@pytest.mark.parametrize("run", [
    pytest.param(0, id="nominal"),
    pytest.param(1, id="sample1", marks=MISSED),
    pytest.param(2, id="sample2", marks=MISSED),
    pytest.param(3, id="sample3")])
def test_offset_on_the_columns_matches_ideal_sources(offset_pairs, run):
    ideal, columns = offset_pairs[run]
    assert abs(columns - ideal) <= OFFSET_ROOM_MV, (ideal, columns)


def test_step_row_fails_without_one_capacitor(tmp_path):
    patch = ROOT / "tests/faults/column_cap_missing.patch"
    netlist = tmp_path / "cim_column.spice"
    shutil.copy(ROOT / "designs/cim_column/cim_column.spice", netlist)
    subprocess.run(["patch", "-s", str(netlist), str(patch)], check=True)
    assert "XC5 " not in netlist.read_text()

    limits = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    assert "column_step" in limits
    bench = f'''
[[bench]]
name = "kickback"
deck = "{ROOT / 'benches/nand2_comparator/kickback.spice'}"
'''
    row = CONFIG.read_text()
    row = row[row.index("[[spec]]\nname = \"column_step\""):]
    row = row[:row.index("\n\n")] + "\n"
    results = {}
    for name, schematic in (("readout_step", ROOT / "build/netlist/cim_column.spice"),
                            ("readout_step_missing", netlist)):
        config = tmp_path / f"{name}.toml"
        text = cells_part().replace('schematic = "build/netlist/cim_column.spice"',
                                    f'schematic = "{schematic}"')
        config.write_text(text + bench + "\n" + row)
        status, log = signoff_sim(config, "kickback", "--schematic")
        results[name] = log
    assert "row column_step, met on the schematic" in results["readout_step"], \
        results["readout_step"][-2000:]
    assert "row column_step, missed on the schematic" in results["readout_step_missing"], \
        results["readout_step_missing"][-2000:]
