"""Judge each point of the supply sweep from its ngspice logs and print the table."""

import argparse
import math
import re
import sys
from pathlib import Path

SIGNS = ("pos", "neg")
CLOCK = ("teval_ps", "tover_ps", "thold_ps", "treset_ps")
PER_SIGN = ("delay", "right", "wrong_min", "right_max_hold", "wrong_min_hold", "reset", "energy",
            "a", "b")
UNITS = {"delay": "ps", "reset": "pct", "energy": "fj"}
FIGURES = ("vdd_v",) + CLOCK + tuple(f"{figure}_{sign}_{UNITS.get(figure, 'v')}"
                                    for sign in SIGNS for figure in PER_SIGN)

SEARCH_TRIES = 4
DELAYS_A_PHASE = 3
PRINTED_DIGITS_ERROR = 5e-6
RESET_MIN_PCT = 99

# Table I of the paper, at 10 Hz: delay in ns and PDP in fJ
PAPER = {0.6: (0.61, 0.567), 0.9: (0.290, 2.71), 1.2: (0.201, 8.01)}


class InputError(Exception):
    pass


def name_of(vdd):
    """0.6 V is 0v60, as in the corner names"""
    return f"{vdd:.2f}".replace(".", "v")


def read_log(path):
    """Every figure of the deck, printed once as a number."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    printed = re.findall(r"^(\w+)\s*=\s*(\S+)", path.read_text(), flags=re.M)
    figures = {}
    for name in FIGURES:
        values = [value for key, value in printed if key.lower() == name]
        if len(values) != 1:
            raise InputError(f"{path} prints {name} {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise InputError(f"{path}: {name} is {values[0]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise InputError(f"{path}: {name} is {values[0]}")
    return figures


def outcome(figures, sign):
    """What one decision did: None when it decided, held and reset, else the reason."""
    half = figures["vdd_v"] / 2
    if figures[f"wrong_min_{sign}_v"] <= half:
        return "wrong decision"
    if figures[f"right_{sign}_v"] >= half:
        return "no decision"
    if figures[f"right_max_hold_{sign}_v"] >= half or figures[f"wrong_min_hold_{sign}_v"] <= half:
        return "lost in hold"
    if figures[f"reset_{sign}_pct"] < RESET_MIN_PCT:
        return f"reset to {figures[f'reset_{sign}_pct']:.1f}%"
    return None


def decided(figures):
    return all(outcome(figures, sign) not in ("no decision", "wrong decision") for sign in SIGNS)


def delay_ps(figures):
    return max(figures[f"delay_{sign}_ps"] for sign in SIGNS)


def energy_fj(figures):
    return max(figures[f"energy_{sign}_fj"] for sign in SIGNS)


def judge_point(folder, vdd):
    """The point's figures and its failures, from its search and measure logs."""
    folder = Path(folder)
    searches = []
    for attempt in range(1, SEARCH_TRIES + 1):
        log = folder / f"search_{attempt}" / "ngspice.log"
        if not log.is_file():
            break
        searches.append(read_log(log))
        if decided(searches[-1]):
            break
    if not searches:
        raise InputError(f"{folder} has no search log")
    for figures in searches:
        if not math.isclose(figures["vdd_v"], vdd):
            raise InputError(f"{folder} ran at {figures['vdd_v']} V, not {vdd} V")

    found = searches[-1]
    measure = folder / "measure" / "ngspice.log"
    if not decided(found):
        if len(searches) < SEARCH_TRIES:
            raise InputError(f"{folder} stops its search after {len(searches)} of {SEARCH_TRIES} tries")
        if measure.exists():
            raise InputError(f"{measure} exists, but the search found no decision")
        reasons = sorted({outcome(found, sign) for sign in SIGNS} - {None})
        levels = (f"A and B at {found['a_pos_v']:.2f} and {found['b_pos_v']:.2f} V at the end of "
                  "evaluate, positive input")
        return {"vdd": vdd, "clock": found, "delay_ps": None, "energy_fj": None,
                "failures": [f"{' and '.join(reasons)} with phases of {time_text(found['teval_ps'])} ({levels})"]}

    figures = read_log(measure)
    if not math.isclose(figures["vdd_v"], vdd):
        raise InputError(f"{measure} ran at {figures['vdd_v']} V, not {vdd} V")
    failures = []
    # ngspice prints six digits, so a phase of microseconds reads up to 5 ps short
    shortest = DELAYS_A_PHASE * delay_ps(found) * (1 - PRINTED_DIGITS_ERROR)
    for phase, name in (("teval_ps", "evaluate"), ("thold_ps", "hold"), ("treset_ps", "reset")):
        if figures[phase] < shortest:
            failures.append(f"{name} phase under {DELAYS_A_PHASE} delays")
    for sign in SIGNS:
        reason = outcome(figures, sign)
        if reason:
            failures.append(f"{reason} ({'positive' if sign == 'pos' else 'negative'} input)")
    return {"vdd": vdd, "clock": figures, "energy_fj": energy_fj(figures),
            "delay_ps": delay_ps(figures) if decided(figures) else None, "failures": failures}


def sweep_failures(points):
    """Each point's failures, and every pair of neighbouring supplies whose delay does not fall."""
    failures = [f"{point['vdd']:g} V: {failure}" for point in points for failure in point["failures"]]
    timed = sorted((point["vdd"], point["delay_ps"]) for point in points if point["delay_ps"] is not None)
    for (low, slow), (high, fast) in zip(timed, timed[1:]):
        if not fast < slow:
            failures.append(f"delay does not fall from {low:g} to {high:g} V "
                            f"({time_text(slow)} to {time_text(fast)})")
    return failures


def time_text(ps):
    if ps < 1000:
        return f"{ps:.0f} ps"
    if ps < 1e6:
        return f"{ps / 1000:.3g} ns"
    return f"{ps / 1e6:.3g} us"


def table(points):
    lines = ["| VDD (V) | evaluate | overlap | hold | reset | delay | energy (fJ) | result "
             "| paper delay (ns) | paper PDP (fJ) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for point in sorted(points, key=lambda point: point["vdd"]):
        clock = " | ".join(time_text(point["clock"][phase]) for phase in CLOCK)
        delay = time_text(point["delay_ps"]) if point["delay_ps"] is not None else "no decision"
        energy = f"{point['energy_fj']:.1f}" if point["delay_ps"] is not None else "none"
        result = "pass" if not point["failures"] else "; ".join(point["failures"])
        paper = PAPER.get(round(point["vdd"], 2))
        figures = f"{paper[0]:g} | {paper[1]:g}" if paper else "not in Table I | not in Table I"
        lines.append(f"| {point['vdd']:g} | {clock} | {delay} | {energy} | {result} | {figures} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="results folder of the sweep")
    parser.add_argument("supplies", help="comma-separated, in V")
    args = parser.parse_args(argv)
    try:
        supplies = [float(value) for value in args.supplies.split(",")]
        points = [judge_point(args.out / name_of(vdd), vdd) for vdd in supplies]
    except (InputError, ValueError) as error:
        print(f"judge: {error}", file=sys.stderr)
        return 2

    failures = sweep_failures(points)
    print("\n".join(table(points)))
    print()
    if failures:
        print("Sweep FAIL: " + "; ".join(failures) + ".")
        return 1
    print("Sweep PASS: every point decides, holds and resets, and the delay falls as the supply rises.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
