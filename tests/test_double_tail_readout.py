"""The double-tail's offset on the two columns against the one on ideal sources.

Each case runs `signoff sim` on a scratch configuration that holds the double-tail's
schematic and the column's layout (build them first with `make all`), at tt, on the
nominal netlist and on three mismatch samples.
"""
import shutil
import subprocess

import pytest

from lapse.benches import ROOT, render_bench
from lapse.design import load_sizing
from lapse.topologies import double_tail
from test_readout import CORNER, OFFSET_ROOM_MV, SAMPLES, run_offsets

CONFIG = ROOT / "signoff/double_tail.toml"


def signoff_sim(config, bench, *options):
    assert shutil.which("signoff"), "signoff is not on PATH"
    for path in (ROOT / "build/layout/cim_column.gds", ROOT / "build/netlist/double_tail.spice"):
        assert path.is_file(), f"{path} is missing; run make all first"
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", CORNER, "--schematic",
                             *options], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def offset_pairs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("double_tail_readout")
    clock = load_sizing(ROOT / "designs/double_tail/sizing.json")["clock"]
    for name, columns in (("offset_ideal", False), ("offset_columns", True)):
        deck = render_bench("offset", clock, topology=double_tail, columns=columns,
                            netlist=str(ROOT / "designs/double_tail/double_tail.spice"),
                            column_netlist=str(ROOT / "designs/cim_column/cim_column.spice"))
        (folder / f"{name}.spice").write_text(deck)
    text = CONFIG.read_text()
    config = folder / "double_tail_readout.toml"
    config.write_text(text[:text.index("[[rebuilt]]")] + f'''
[[bench]]
name = "offset_ideal"
deck = "{folder / 'offset_ideal.spice'}"

[[bench]]
name = "offset_columns"
deck = "{folder / 'offset_columns.spice'}"
''')
    return list(zip(run_offsets(config, "offset_ideal", signoff_sim),
                    run_offsets(config, "offset_columns", signoff_sim)))


@pytest.mark.parametrize("run", [0, 1, 2, 3], ids=["nominal", "sample1", "sample2", "sample3"])
def test_offset_on_the_columns_matches_ideal_sources(offset_pairs, run):
    ideal, columns = offset_pairs[run]
    assert abs(columns - ideal) <= OFFSET_ROOM_MV, (
        f"the columns move the offset from {ideal:.3f} to {columns:.3f} mV")


def test_samples_differ_from_each_other(offset_pairs):
    # a sample that drew no mismatch would pass the comparison above for nothing
    ideal = [pair[0] for pair in offset_pairs[1:]]
    assert len({round(value, 3) for value in ideal}) == SAMPLES
