"""ngspice figures of the double-tail schematic, for comparison with its equation model."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/double_tail/double_tail.spice"
CASES = ROOT / "tests/cases"

SLOPE_FIGURES = (
    "delay_1mv_ps", "decision_1mv_ps", "delay_10mv_ps", "decision_10mv_ps",
    "delay_100mv_ps", "decision_100mv_ps", "release_ps", "latch_ps", "dv_latch_mv", "energy_fj",
)
KICKBACK_FIGURES = ("kickback_mv", "kickback_rise_mv", "decision_pos_ps", "decision_neg_ps")


class NgspiceError(RuntimeError):
    pass


def run_deck(folder, deck_name, tokens, figures):
    """Fill the deck's tokens, run it beside a copy of the netlist and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(NETLIST, folder / "comparator.spice")
    deck = (CASES / deck_name).read_text()
    for word, value in tokens.items():
        deck, count = re.subn(rf"\b{word}\b", value, deck)
        if count != 1:
            raise NgspiceError(f"{deck_name} holds {word} {count} times, not once")
    (folder / deck_name).write_text(deck)

    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise NgspiceError(f"{deck_name} exited with {result.returncode}:\n{log[-2000:]}")
    return figures_of(result.stdout, figures, deck_name, log)


def figures_of(text, figures, deck_name, log=""):
    """The named figures printed as "name = value", each exactly once."""
    # ngspice prints a measure that found no crossing as "name = failed", and every
    # measure that depends on it the same way.
    values = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(.*?)\s*$", text, flags=re.M):
        if value.split()[:1] == ["failed"]:
            raise NgspiceError(f"{deck_name}: measure {name} failed:\n{log[-2000:]}")
        if name not in figures:
            continue
        if name in values:
            raise NgspiceError(f"{deck_name}: {name} is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise NgspiceError(f"{deck_name}: cannot read {name} = {value}") from None
        if not math.isfinite(values[name]):
            raise NgspiceError(f"{deck_name}: {name} = {value}")

    missing = [name for name in figures if name not in values]
    if missing:
        raise NgspiceError(f"{deck_name}: no {', '.join(missing)} in the output:\n{log[-2000:]}")
    return values


def run_slope(folder, process, temp, vdd, release, latch, vcm=0.9):
    tokens = {"PROCESS": process, "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "VCM": f"{vcm:g}",
              "RELEASE": f"{release:g}", "LATCH": f"{latch:g}"}
    return run_deck(folder, "double_tail_slope.spice", tokens, SLOPE_FIGURES)


def run_kickback(folder, process, temp, vdd, vcm=0.9):
    tokens = {"PROCESS": process, "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "VCM": f"{vcm:g}"}
    return run_deck(folder, "double_tail_kickback.spice", tokens, KICKBACK_FIGURES)
