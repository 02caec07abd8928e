import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lapse import benches
from lapse.topologies import nand2_comparator as NAND2

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/nand2_comparator/transient.spice"
CLOCK = json.loads((ROOT / "designs/nand2_comparator/sizing.json").read_text())["clock"]
VDD = 1.8
# the deck's first CLK edge comes one reset phase in, and each decision one period later
RESET = CLOCK["reset_ns"] * 1e-9
PERIOD = CLOCK["period_ns"] * 1e-9


def _crossing(time, wave, level, start, stop, falling):
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window]
    sign = np.sign(v - level)
    edges = np.nonzero((sign[:-1] > 0) & (sign[1:] <= 0) if falling
                       else (sign[:-1] < 0) & (sign[1:] >= 0))[0]
    assert len(edges), f"no {'falling' if falling else 'rising'} crossing in {start}..{stop}"
    index = edges[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("transient")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    data = np.genfromtxt(folder / "transient.dat", names=True)
    return {name.lower(): float(value) for name, value in figures.items()}, data


def test_delay_matches_the_saved_waveform(tt_run):
    figures, data = tt_run
    time = data["time"]
    delays = []
    # CLK rises one period after the first edge for the positive sign (OUTP falls), and
    # two periods after it for the negative one
    for clock_edge, output in ((RESET + PERIOD, "voutp"), (RESET + 2 * PERIOD, "voutm")):
        clock = _crossing(time, data["vclk"], VDD / 2, clock_edge - 0.25e-9, clock_edge + 0.25e-9, False)
        out = _crossing(time, data[output], VDD / 2, clock, clock + 0.98e-9, True)
        delays.append((out - clock) * 1e12)
    assert figures["delay_ps"] == pytest.approx(max(delays), abs=1.0)
    assert 50 < figures["delay_ps"] < 600


def test_energy_matches_the_saved_waveform(tt_run):
    figures, data = tt_run
    time = data["time"]
    # from a quarter of a reset before the positive decision, for one period
    start = RESET + PERIOD - RESET / 4
    window = (time >= start) & (time <= start + PERIOD)
    t = time[window]
    supply = np.trapezoid(-data["iVsupply"][window], t)
    clocks = sum(np.trapezoid(np.clip(-data[name][window], 0, None), t)
                 for name in ("iVclock", "iVclockn"))
    energy = VDD * (supply + clocks) * 1e15
    assert figures["energy_fj"] == pytest.approx(energy, rel=0.01)
    # supply charge alone must not pass for the whole
    assert VDD * supply * 1e15 < 0.95 * figures["energy_fj"]


def test_outputs_that_never_fall_give_the_no_decision_delay(tmp_path):
    deck = benches.render_bench("transient", CLOCK, topology=NAND2, netlist=str(ROOT / "tests/cases/stuck_comparator.spice"))
    (tmp_path / "transient.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "transient.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    assert float(figures["decided"]) == 0
    assert float(figures["delay_ps"]) == 1e6
