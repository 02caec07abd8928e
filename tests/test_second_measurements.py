"""Second measurements of the offset and decision benches on the schematic netlist.

The offset of one mismatch sample from the offset bench's bisection is compared with
the trip point of a slow differential ramp in a separate run of the same sample, and
the decision bench's time for one cycle with the crossing times read here from the
waveform that the same run saved.
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lapse import refine
from lapse.benches import render_bench
from lapse.design import load_sizing
from lapse.topologies import nand2_comparator as NAND2

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "designs/nand2_comparator/nand2_comparator.spice"
CLOCK = load_sizing(ROOT / "designs/nand2_comparator/sizing.json")["clock"]

# With LAPSE's first sizing the sample of seed 2 sat 6.2 mV off (5.7 mV with the hand
# sizing), far enough from zero that a factor of 2 or a swapped sign moves it by more than
# the tolerance. At LAPSE's sizing it sits at 1.6 mV, so that case stays as a listed
# miss, and seed 3, the next in order, stands beside it.
SEEDS = [
    pytest.param(2, marks=pytest.mark.xfail(
        strict=True, reason="miss: the sample of seed 2 is within 3 mV of zero at LAPSE's sizing")),
    3,
]


def ngspice(cwd, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck], cwd=cwd, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    return log


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, flags=re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.mark.parametrize("seed", SEEDS)
def test_offset_bisection_agrees_with_a_slow_ramp(tmp_path, seed):
    (tmp_path / "models.spice").write_text(
        refine.MISMATCH_MODELS.format(process="tt") + f"\n.temp 27\n.option seed={seed}\n")
    shutil.copy(NETLIST, tmp_path / "comparator.spice")

    # the sign-off deck's search on ideal sources, like the ramp's
    bench = render_bench("offset", CLOCK, topology=NAND2, models=".include models.spice",
                         netlist="comparator.spice")
    (tmp_path / "offset.spice").write_text(bench)
    shutil.copy(CASES / "offset_ramp.spice", tmp_path)

    bisected = figure(ngspice(tmp_path, "offset.spice"), "offset_mV")
    ramped = figure(ngspice(tmp_path, "offset_ramp.spice"), "offset_ramp_mV")
    assert abs(bisected) > 3.0, "the sample is too close to zero to show a factor of 2"
    # the ramp moves 0.5 mV a cycle, so its trip point is known to 0.25 mV
    assert bisected == pytest.approx(ramped, abs=0.5)


def crossings(time, values, level, rising):
    """Times at which values cross level in the given sense, linearly interpolated."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in edges:
        if bool(above[i + 1]) != rising:
            continue
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return times


def test_decision_time_agrees_with_its_waveform(tmp_path):
    # the sign-off deck's measurement, on ideal sources
    bench = render_bench("decision", CLOCK, topology=NAND2, netlist=str(NETLIST))
    bench, common_modes = re.subn(r"^\.param vcm=0$", ".param vcm=0.9", bench, flags=re.M)
    assert common_modes == 1
    (tmp_path / "decision.spice").write_text(bench)
    log = ngspice(tmp_path, "decision.spice")

    # wrdata writes a time column before every vector
    data = np.loadtxt(tmp_path / "decision.dat")
    time, clk, outp, outm = data[:, 0], data[:, 1], data[:, 5], data[:, 7]
    vhalf = 0.9
    per_cycle = [float(value) for value in re.findall(
        r"^vcm 0\.9 cycle \d+ sign -?1 time_ps (\S+)$", log, flags=re.M)]
    assert len(per_cycle) == 8

    # cycle 2 decides minus (++--+--+), so OUTM falls and OUTP stays up; its CLK rises
    # at tlead + 2 tper and CLKN falls 1 ns later
    start = 0.1e-9 + 2 * 2.0e-9
    end = start + 1.0e-9
    window = (time >= start - 0.1e-9) & (time <= end)
    clk_rise = [t for t in crossings(time[window], clk[window], vhalf, True)
                if t >= start - 0.05e-9]
    assert len(clk_rise) == 1
    falls = [t for t in crossings(time[window], outm[window], vhalf, False)
             if clk_rise[0] <= t <= end]
    rises = [t for t in crossings(time[window], outp[window], vhalf, True)
             if clk_rise[0] <= t <= end]
    assert falls, "OUTM never fell in cycle 2"
    settled = max(falls + rises)
    expected_ps = (settled - clk_rise[0]) / 1e-12

    assert per_cycle[2] == pytest.approx(expected_ps, abs=1.0)
    assert figure(log, "resolve_ps") == pytest.approx(max(per_cycle), abs=0.01)
