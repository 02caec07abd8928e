"""The double-tail schematic decides +10 and -10 mV at Vcm 0.9 V at tt and at the slow corner."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/double_tail/double_tail.spice"
DECK = ROOT / "tests/cases/double_tail_first_look.spice"
VCM = 0.9
# input sign of each decision, in the deck's order
SIGNS = (-1, 1, -1)
COLUMNS = ["time", "v(clk)", "v(outp)", "v(outm)"]


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated between samples."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def simulate(folder, process, temp, vdd):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    if not NETLIST.is_file():
        pytest.fail(f"no netlist at {NETLIST}")
    shutil.copy(NETLIST, folder / "comparator.spice")

    deck = DECK.read_text()
    for word, value in (("PROCESS", process), ("TEMP", f"{temp:g}"), ("VDD", f"{vdd:g}"),
                        ("VCM", f"{VCM:g}")):
        deck, count = re.subn(rf"\b{word}\b", value, deck)
        assert count == 1, f"the first look deck no longer has one {word}"
    (folder / "first_look.spice").write_text(deck)

    # ngspice exits with 0 even when the models refuse a device, so the run is judged by its data.
    result = subprocess.run(["ngspice", "-b", "first_look.spice"], cwd=folder, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    wave = folder / "first_look.dat"
    assert result.returncode == 0 and wave.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    lines = wave.read_text().splitlines()
    assert lines and lines[0].split() == COLUMNS, f"unexpected columns: {lines[:1]}"
    data = np.loadtxt(lines[1:], ndmin=2)
    assert data.shape[0] > 100 and data.shape[1] == len(COLUMNS), f"waveform of shape {data.shape}"
    return data.T


@pytest.mark.parametrize("process, temp, vdd", [("tt", 27, 1.8), ("ss", -40, 1.62)])
def test_decides_both_signs(tmp_path, process, temp, vdd):
    time, clk, outp, outm = simulate(tmp_path, process, temp, vdd)
    half, low = vdd / 2, 0.1 * vdd
    rises = crossings(time, clk, half, True)
    falls = crossings(time, clk, half, False)
    assert len(rises) == len(falls) == len(SIGNS), f"CLK rises at {rises}, falls at {falls}"

    for sign, rise, fall in zip(SIGNS, rises, falls):
        name, right, other = ("OUTP", outp, outm) if sign > 0 else ("OUTM", outm, outp)
        case = f"{process} {temp:g} C {vdd:g} V, {10 * sign:+d} mV at CLK {rise * 1e9:.2f} ns"
        assert np.interp(rise, time, outp) < low and np.interp(rise, time, outm) < low, (
            f"{case}: an output is not low when CLK rises")

        up = [t for t in crossings(time, right, half, True) if rise < t < fall]
        assert up, f"{case}: {name} never reaches VDD/2"
        after = (time > up[0]) & (time <= fall)
        assert after.any() and right[after].min() > half, f"{case}: {name} drops below VDD/2"
        assert np.interp(fall, time, other) < low, f"{case}: the other output is not back low"
        print(f"{case}: {name} rises {(up[0] - rise) * 1e12:.1f} ps after CLK")
