"""The model's reset time against the waveform of the transient bench at the slow corner."""
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lapse import benches, model
from lapse.topologies import nand2_comparator as NAND2

ROOT = Path(__file__).resolve().parent.parent
SIZING = json.loads((ROOT / "designs/nand2_comparator/sizing.json").read_text())
NETLIST = ROOT / "designs/nand2_comparator/nand2_comparator.spice"
CORNER = ("ss", -40, 1.62)
TOLERANCE = 0.30


def crossing(times, values, level, rising, after):
    """First time after 'after' at which values pass level in the given sense."""
    start = np.searchsorted(times, after)
    passed = values[start:] >= level if rising else values[start:] <= level
    hits = np.nonzero(passed)[0]
    if len(hits) == 0:
        raise AssertionError(f"no {'rise' if rising else 'fall'} through {level:.3f} V after {after:.3e} s")
    index = start + int(hits[0])
    if index == 0 or values[index] == values[index - 1]:
        return times[index]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


@pytest.fixture(scope="module")
def waveform(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("reset")
    process, temp, vdd = CORNER
    deck = benches.render_bench(
        "transient", SIZING["clock"], topology=NAND2, netlist=str(NETLIST), vdd=vdd, temp=temp,
        models=f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}")
    (folder / "transient.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "transient.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    data = np.loadtxt(folder / "transient.dat", skiprows=1)
    return {"time": data[:, 0], "clk": data[:, 1], "clkn": data[:, 2], "outp": data[:, 3]}


def test_reset_time_within_30_percent_of_the_waveform(waveform):
    process, temp, vdd = CORNER
    clock = SIZING["clock"]
    period = clock["period_ns"] * 1e-9
    # the positive decision, in which OUTP falls, starts one period after the first CLK edge
    first_edge = crossing(waveform["time"], waveform["clk"], vdd / 2, True, 0.0)
    start = first_edge + period - 0.1e-9
    # searched from the middle of the hold phase, where CLKN is high
    clkn_fall = crossing(waveform["time"], waveform["clkn"], vdd / 2, False,
                         start + (clock["evaluate_ns"] + clock["overlap_ns"] + clock["hold_ns"] / 2) * 1e-9)
    back = crossing(waveform["time"], waveform["outp"], model.RESET_LEVEL * vdd, True, clkn_fall)
    simulated = back - clkn_fall
    predicted = model.reset_time(SIZING, process, temp, vdd, 10e-15)
    error = predicted / simulated - 1
    assert abs(error) <= TOLERANCE, (
        f"reset to 99% of VDD takes {predicted * 1e12:.0f} ps in the model and "
        f"{simulated * 1e12:.0f} ps in ngspice, {100 * error:+.0f}%")
