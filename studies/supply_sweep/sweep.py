"""Decks and ngspice runs of the supply sweep, two passes at each supply."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import judge

SUPPLIES = (0.6, 0.9, 1.2, 1.8)
VDIFF = 10e-3
CLOAD = 10e-15
EDGE = 20e-12

# first pass, every phase ten times longer after each try without a decision
SEARCH_PHASE = 10e-9
# The overlap keeps the share of the evaluate phase that it has in the sized clock at the
# time of writing (50 ps of 376 ps), so it grows with the delay, and never goes below 50 ps.
OVERLAP_OF_EVALUATE = 50 / 376
OVERLAP_MIN = 50e-12
# The time step is capped at a share of the evaluate phase, so that every run takes about
# the same number of steps. The second pass's 1/200 comes to the sign-off bench's 5 ps at
# 1.8 V. The first pass only has to find the delay that sets the clock.
SEARCH_STEPS_A_PHASE = 1000
MEASURE_STEPS_A_PHASE = 200

MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"


def seconds(value):
    return f"{value:.6g}"


def deck(vdd, netlist, evaluate, overlap, hold, reset, step, title, edge=EDGE):
    """One throwaway decision of the negative sign, then one of each sign, at Vcm VDD/2."""
    period = evaluate + overlap + hold + reset
    lines = [
        f"nand2_comparator supply sweep: {title}",
        "",
        "* models and netlist",
        MODELS,
        f".include {netlist}",
        ".option method=gear",
        ".temp 27",
        "",
        "* supply, input and clock phases",
        f".param vdd={vdd:g}",
        ".param vcm='vdd/2'",
        f".param vdiff={seconds(VDIFF)}",
        f".param cload={seconds(CLOAD)}",
        f".param teval={seconds(evaluate)}",
        f".param tover={seconds(overlap)}",
        f".param thold={seconds(hold)}",
        f".param treset={seconds(reset)}",
        f".param tedge={seconds(edge)}",
        f".param tper={seconds(period)}",
        ".param tstart=treset",
        ".param tpos='tstart+tper'",
        ".param tneg='tstart+2*tper'",
        ".param tstop='tstart+3*tper'",
        ".param tswap='3*treset/4'",
        ".param tquiet='treset/4'",
        "",
        "* sources",
        "Vsupply vdd 0 {vdd}",
        "Vclock clk 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {teval+tover-tedge} {tper})",
        "Vclockn clkn 0 pulse(0 {vdd} {tstart+teval-tedge/2} {tedge} {tedge} {tover+thold-tedge} {tper})",
        "Vinp inp 0 pwl(0 {vcm-vdiff/2} {tpos-tswap} {vcm-vdiff/2} {tpos-tswap+tedge} {vcm+vdiff/2}",
        "+ {tneg-tswap} {vcm+vdiff/2} {tneg-tswap+tedge} {vcm-vdiff/2})",
        "Vinm inm 0 pwl(0 {vcm+vdiff/2} {tpos-tswap} {vcm+vdiff/2} {tpos-tswap+tedge} {vcm-vdiff/2}",
        "+ {tneg-tswap} {vcm-vdiff/2} {tneg-tswap+tedge} {vcm+vdiff/2})",
        "",
        "* comparator and loads",
        "xdut inp inm clk clkn outp outm vdd 0 nand2_comparator",
        "Cloadp outp 0 {cload}",
        "Cloadm outm 0 {cload}",
        "",
        f".tran {seconds(step)} {{tstop}} 0 {seconds(step)}",
        "",
        "* the clock as run",
        ".meas tran vdd_v param='vdd'",
        ".meas tran teval_ps param='teval/1e-12'",
        ".meas tran tover_ps param='tover/1e-12'",
        ".meas tran thold_ps param='thold/1e-12'",
        ".meas tran treset_ps param='treset/1e-12'",
        "",
        "* Each output is watched through a copy that drops to 0 when the evaluate phase ends,",
        "* so that its crossing is always found; an undecided cycle then shows a delay of",
        "* about one evaluate phase and an output still high at its end.",
        "Bwatchp watchp 0 v = time < {tpos+teval} ? v(outp) : 0",
        "Bwatchm watchm 0 v = time < {tneg+teval} ? v(outm) : 0",
    ]

    for sign, start, right, wrong, watch in (("pos", "tpos", "outp", "outm", "watchp"),
                                             ("neg", "tneg", "outm", "outp", "watchm")):
        evaluated = f"{start}+teval"
        held = f"{start}+teval+tover+thold"
        rising = f"{start}+tper-tedge/2"
        window = f"from='{start}-tquiet' to='{start}+tper-tquiet'"
        lines += [
            "",
            f"* {sign} input, {right.upper()} falls",
            f".meas tran tclk_{sign} when v(clk)='vdd/2' rise=1 from='{start}-tquiet' to='{start}+tquiet'",
            f".meas tran tout_{sign} when v({watch})='vdd/2' fall=1 from='{start}' to='{evaluated}+tedge'",
            f".meas tran delay_{sign}_ps param='(tout_{sign}-tclk_{sign})/1e-12'",
            f".meas tran right_{sign}_v find v({right}) at='{evaluated}'",
            f".meas tran wrong_min_{sign}_v min v({wrong}) from='{start}' to='{evaluated}'",
            f".meas tran right_max_hold_{sign}_v max v({right}) from='{evaluated}' to='{held}'",
            f".meas tran wrong_min_hold_{sign}_v min v({wrong}) from='{evaluated}' to='{held}'",
            f".meas tran reset_p_{sign} find v(outp) at='{rising}'",
            f".meas tran reset_m_{sign} find v(outm) at='{rising}'",
            f".meas tran reset_{sign}_pct param='100*min(reset_p_{sign}, reset_m_{sign})/vdd'",
            f".meas tran a_{sign}_v find v(xdut.a) at='{evaluated}'",
            f".meas tran b_{sign}_v find v(xdut.b) at='{evaluated}'",
            f".meas tran qsupply_{sign} integ i(Vsupply) {window}",
            f".meas tran qclock_{sign} integ par('max(-i(Vclock), 0)') {window}",
            f".meas tran qclockn_{sign} integ par('max(-i(Vclockn), 0)') {window}",
            f".meas tran energy_{sign}_fj param='vdd*(qclock_{sign}+qclockn_{sign}-qsupply_{sign})/1e-15'",
        ]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "run",
        "quit",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    """Run one deck in its own folder; the log is what the judge reads."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.spice").write_text(text)
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", "point.spice"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise SystemExit(f"sweep: ngspice failed in {folder}, see {log}")
    return log


def clock_for(delay):
    """Second-pass phases for a delay in seconds, each rounded up to the picosecond."""
    phase = math.ceil(judge.DELAYS_A_PHASE * delay / 1e-12) * 1e-12
    overlap = max(OVERLAP_MIN, math.ceil(OVERLAP_OF_EVALUATE * phase / 1e-12) * 1e-12)
    return phase, overlap, phase, phase


def sweep_point(vdd, netlist, out):
    folder = out / judge.name_of(vdd)
    shutil.rmtree(folder, ignore_errors=True)

    phase = SEARCH_PHASE
    for attempt in range(1, judge.SEARCH_TRIES + 1):
        log = simulate(folder / f"search_{attempt}",
                       deck(vdd, netlist, phase, OVERLAP_MIN, phase, phase, phase / SEARCH_STEPS_A_PHASE,
                            f"{vdd:g} V, search {attempt}, every phase {phase * 1e9:g} ns"))
        found = judge.read_log(log)
        if judge.decided(found):
            break
        phase *= 10
    else:
        return

    evaluate, overlap, hold, reset = clock_for(judge.delay_ps(found) * 1e-12)
    simulate(folder / "measure",
             deck(vdd, netlist, evaluate, overlap, hold, reset, evaluate / MEASURE_STEPS_A_PHASE,
                  f"{vdd:g} V, phases of {judge.DELAYS_A_PHASE} delays"))


def run_at_clock(vdd, netlist, folder, clock, step):
    """One run of the deck at a clock given as in sizing.json, and what it printed."""
    phases = [clock[key] * 1e-9 for key in ("evaluate_ns", "overlap_ns", "hold_ns", "reset_ns")]
    text = deck(vdd, Path(netlist).resolve(), *phases, step, f"{vdd:g} V at the sized clock",
                edge=clock["edge_ps"] * 1e-12)
    return judge.read_log(simulate(Path(folder), text))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted nand2_comparator netlist")
    parser.add_argument("out", type=Path, help="results folder")
    parser.add_argument("--supplies", default=",".join(f"{vdd:g}" for vdd in SUPPLIES))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    netlist = args.netlist.resolve()
    if not netlist.is_file():
        raise SystemExit(f"sweep: {netlist} is missing")
    supplies = [float(value) for value in args.supplies.split(",")]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(sweep_point, vdd, netlist, args.out) for vdd in supplies]:
            future.result()


if __name__ == "__main__":
    main(sys.argv[1:])
