"""ngspice figures of the double-tail schematic, for comparison with its equation model."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from lapse.refine import RunFailed, read_figures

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
    """The named figures printed as "name = value", each exactly once and finite."""
    # ngspice prints a measure that found no crossing as "name = failed", and every
    # measure that depends on it the same way.
    failed = re.findall(r"^\s*(\w+)\s*=\s*failed", text, flags=re.M)
    if failed:
        raise NgspiceError(f"{deck_name}: measure {failed[0]} failed:\n{log[-2000:]}")
    try:
        values = read_figures(text, figures, deck_name)
    except RunFailed as error:
        raise NgspiceError(f"{error}:\n{log[-2000:]}") from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise NgspiceError(f"{deck_name}: {name} = {value}")
    return values


def run_slope(folder, process, temp, vdd, release, latch, vcm=0.9):
    tokens = {"PROCESS": process, "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "VCM": f"{vcm:g}",
              "RELEASE": f"{release:g}", "LATCH": f"{latch:g}"}
    return run_deck(folder, "double_tail_slope.spice", tokens, SLOPE_FIGURES)


def run_kickback(folder, process, temp, vdd, vcm=0.9):
    tokens = {"PROCESS": process, "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "VCM": f"{vcm:g}"}
    return run_deck(folder, "double_tail_kickback.spice", tokens, KICKBACK_FIGURES)
