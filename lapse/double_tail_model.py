"""Equation model of the conventional double-tail comparator.

t0 has two stages, both stepped in time from CLK rising: fn and fp fall through the input
pair and Mtail1 until the faster of them has let MR1 or MR2 go of its output (the release),
and the outputs then rise through Mtail2 and M7 or M8 until the leading one turns the
other side's latch nMOS on. The difference of the outputs at that point is dV0, from which
the latch regenerates with the closed form that the NAND2 comparator's model uses.
Device physics, the kit constants and Pelgrom's law are those of lapse/model.py.
"""

import math

import numpy as np
import sympy as sp

from lapse import model as shared
from lapse.kit import sky130
from lapse.kit.characterise import device_constants
from lapse.topologies import double_tail as topology

ModelError = shared.ModelError

# Delay: the two stepped stages, then the shared latch term
T_RELEASE, T_RISE, DV0 = sp.symbols("t_release t_rise dV_0", positive=True)
T0 = T_RELEASE + T_RISE
TAU = shared.C_OUT / shared.G_EFF
# The NAND2 model's regeneration with this model's dV0 in place of its own, so that both
# models share one latch term.
REGENERATION = shared.REGENERATION.subs(shared.DV0, DV0)
TLATCH = sp.Max(TAU * REGENERATION, 0)
T_DECISION = T0 + TLATCH
# The leading output crosses VDD/2 once it stands VDD/2 - V_C above the outputs' common
# level V_C at the release of the latch, which the same regeneration takes it to from
# half of dV0.
V_C = sp.symbols("V_C", nonnegative=True)
T_CROSS = sp.Max(TAU * REGENERATION.subs({DV0: DV0 / 2, shared.V_DD: shared.V_DD - 2 * V_C}), 0)
T_DELAY = T0 + T_CROSS
_DELAY_ARGS = (T_RELEASE, T_RISE, shared.C_OUT, shared.G_EFF, shared.V_DD, DV0)
decision_function = sp.lambdify(_DELAY_ARGS, T_DECISION, "numpy")
delay_function = sp.lambdify((*_DELAY_ARGS, V_C), T_DELAY, "numpy")
tlatch_function = sp.lambdify((shared.C_OUT, shared.G_EFF, shared.V_DD, DV0), TLATCH, "numpy")

# Offset: M1, M3 and MR1 of one half, each standing for its mirror as well
GAINS = sp.symbols("g_0:3", real=True)
SIGMAS = sp.symbols("sigma_0:3", nonnegative=True)
OFFSET_SIGMA = sp.sqrt(2 * sum((g * s) ** 2 for g, s in zip(GAINS, SIGMAS))
                       + shared.SIGMA_RESIDUAL ** 2)
offset_function = sp.lambdify((*GAINS, *SIGMAS, shared.SIGMA_RESIDUAL), OFFSET_SIGMA, "numpy")
OFFSET_DEVICES = ("M1", "M3", "MR1")

TIME_STEP_S = 1e-12
STOP_S = 2e-9
RESET_STOP_S = 2e-9
RESET_STEP_S = 5e-12
DECISION_INPUT = 10e-3
THRESHOLD_STEP = 5e-3
RESET_LEVEL = 0.01
METASTABLE_SHARE = 0.95


class _Pair(shared.Device):
    """Two devices of one size read in one call, their thresholds side by side."""

    def linear_current(self, vgs, vds, vsb=0.0):
        c = self.constants
        full = np.maximum(1.8 - c["vt"], 1e-3)
        drive = c["smooth_v"] * np.logaddexp(0.0, (vgs - c["vt"] - c["body"] * vsb) / c["smooth_v"])
        vdsat = np.maximum(c["vdsat"] * (drive / full) ** (c["alpha"] / 2), shared.WEAK_SATURATION_V)
        x = np.clip(vds / vdsat, 0.0, 1.0)
        return self.current(vgs, np.maximum(vds, vdsat), vsb) * (2 * x - x * x)


def devices(sizing, process, temp_c, table=None, shifts=None):
    """Every device by name at one process and temperature; shifts adds a threshold
    shift (V) to the named devices."""
    if table is None:
        table = shared._default_table()
    shifts = shifts or {}
    unknown = set(shifts) - set(topology.DEVICES)
    if unknown:
        raise ModelError(f"no device named {', '.join(sorted(unknown))}")
    found = {}
    for name, (kind, _, _) in topology.DEVICES.items():
        size = sizing[topology.SECTION][name]
        constants = device_constants(kind, process, temp_c, size["l"], table)
        if name in shifts:
            constants = dict(constants, vt=constants["vt"] + shifts[name])
        found[name] = shared.Device(kind, size["w"], size["l"], size["nf"], constants)
    return found


def _pair(first, second):
    """Two devices of one size as one, for reading both halves at once."""
    constants = dict(first.constants, vt=np.array([first.vt, second.vt]))
    return _Pair(first.kind, first.w, first.l, first.nf, constants)


def node_caps(d, cload):
    """Switched capacitance of each node (F); the halves are equal."""
    return {
        "f": d["M1"].drain_cap() + d["M3"].drain_cap() + d["MR1"].gate_cap(),
        # the cross-coupled gates swing against this output, so their overlap counts twice
        "out": (cload + d["MR1"].drain_cap() + d["M7"].drain_cap() + d["M9"].drain_cap()
                + d["M8"].gate_cap() + d["M10"].gate_cap()
                + d["M8"].overlap_cap() + d["M10"].overlap_cap()),
        "tail1": d["Mtail1"].drain_cap() + d["M1"].drain_cap() + d["M2"].drain_cap(),
        "tail2": d["Mtail2"].drain_cap() + d["M7"].drain_cap() + d["M8"].drain_cap(),
        "CLK": d["Mtail1"].gate_cap() + d["M3"].gate_cap() + d["M4"].gate_cap(),
        "CLKB": d["Mtail2"].gate_cap(),
    }


def levels(d, vdd, vcm, cload, reset_s):
    """The two levels that split t0, and where the tails sit when CLK rises (V).

    The release is the level of fn at which MR1, saturated with its output at the latch
    level, sinks half of Mtail2's current. The latch level is the threshold of M9 and
    M10, or a little under the latch's metastable level where that is lower: at ss,
    -40 C, 1.62 V balanced outputs settle there, below the threshold. Through the reset
    phase the input pair, its drains back at VDD, lifts tail1 from ground in weak
    inversion, and the latch pMOS let tail2 down to a threshold above the low outputs."""
    latch = min(d["M10"].vt, METASTABLE_SHARE * metastable(d, vdd, cload)["V_M"])
    half = 0.5 * d["Mtail2"].current(vdd, vdd / 2)
    release = shared._bisect(lambda v: d["MR1"].current(v, latch) - half, 0.0, vdd)
    cap = node_caps(d, cload)["tail1"]
    tail1 = 0.0
    for _ in range(int(round(reset_s / RESET_STEP_S))):
        lift = d["M1"].current(vcm - tail1, vdd - tail1, tail1) + d["M2"].current(vcm - tail1, vdd - tail1, tail1)
        tail1 = min(tail1 + float(lift) * RESET_STEP_S / cap, vcm)
    pmos = d["M7"].constants
    tail2 = min((pmos["vt"] + pmos["body"] * vdd) / (1 + pmos["body"]), vdd)

    # CLK rising lifts fn above VDD before it falls: M3 turns off and leaves half its
    # channel charge on fn, and its gate-drain overlap couples the clock edge (130 mV at
    # tt on the schematic with a 0.5 um M3, 2026-12-26).
    precharge = d["M3"]
    channel = max(precharge.gate_cap() - 2 * precharge.overlap_cap(), 0.0) * max(vdd - precharge.vt, 0.0)
    kick = (precharge.overlap_cap() * vdd + channel / 2) / (node_caps(d, cload)["f"] + precharge.overlap_cap())
    return {"release": release, "latch": latch, "tail1": tail1, "tail2": tail2, "f_start": vdd + kick}


def evaluate(d, vdd, vinp, vinm, cload, reset_s, stop=STOP_S, level=None, whole=False):
    """fn, fp, tail1, the outputs and tail2 stepped from CLK rising until the leading
    output reaches the latch level, or until stop (s), or with whole until stop in any
    case. Returns the waveforms and the charge that Mtail2 drew from VDD on the way."""
    caps = node_caps(d, cload)
    inputs, releases = _pair(d["M1"], d["M2"]), _pair(d["MR1"], d["MR2"])
    pmos, nmos = _pair(d["M7"], d["M8"]), _pair(d["M9"], d["M10"])
    tail1_device, tail2_device = d["Mtail1"], d["Mtail2"]
    found = levels(d, vdd, (vinp + vinm) / 2, cload, reset_s)
    latch = found["latch"] if level is None else level
    gates = np.array([vinp, vinm])

    count = int(round(stop / TIME_STEP_S))
    times = np.arange(count + 1) * TIME_STEP_S
    f = np.full((count + 1, 2), np.nan)
    out = np.full((count + 1, 2), np.nan)
    f[0], out[0] = found["f_start"], 0.0
    tail1, tail2 = found["tail1"], found["tail2"]
    supply = 0.0
    end = count
    for index in range(count):
        fn, outs = f[index], out[index]
        pair = inputs.linear_current(gates - tail1, fn - tail1, tail1)
        sink = releases.linear_current(fn, outs)
        pull = pmos.linear_current(tail2 - outs[::-1], tail2 - outs, vdd - tail2)
        hold = nmos.linear_current(outs[::-1], outs)
        feed = float(tail2_device.linear_current(vdd, vdd - tail2))
        f[index + 1] = fn - pair * TIME_STEP_S / caps["f"]
        out[index + 1] = outs + (pull - sink - hold) * TIME_STEP_S / caps["out"]
        tail1 += (pair.sum() - tail1_device.linear_current(vdd, tail1)) * TIME_STEP_S / caps["tail1"]
        tail2 += (feed - pull.sum()) * TIME_STEP_S / caps["tail2"]
        supply += feed * TIME_STEP_S
        if not whole and out[index + 1].max() >= latch:
            end = index + 1
            break
    return {"times": times[:end + 1], "f": f[:end + 1], "out": out[:end + 1], "supply": supply,
            "caps": caps, **found, "latch": latch}


def metastable(d, vdd, cload):
    """The latch with both outputs at one level, fn and fp low: the level (V), the
    effective transconductance (S) and the regeneration time constant (s)."""
    return dict(shared._cached(("metastable", vdd, cload, d["M7"], d["M9"], d["Mtail2"], d["MR1"],
                                d["M8"], d["M10"]), lambda: _metastable(d, vdd, cload)))


def _metastable(d, vdd, cload):
    pmos, nmos, tail = d["M7"], d["M9"], d["Mtail2"]

    def tail_level(v):
        # tail2 where Mtail2 feeds both latch pMOS with their drains and gates at v
        return shared._bisect(lambda t: 2 * pmos.current(t - v, t - v, vdd - t)
                              - tail.linear_current(vdd, vdd - t), v, vdd)

    def excess(v):
        t = tail_level(v)
        if not math.isfinite(t):
            return -1.0
        return nmos.current(v, v) - pmos.current(t - v, t - v, vdd - t)

    level = shared._bisect(excess, 1e-3, vdd - 1e-3)
    if not math.isfinite(level):
        raise ModelError("the latch has no metastable level")
    t = tail_level(level)
    g = (nmos.gm(level, level) + pmos.gm(t - level, t - level, vdd - t)
         - nmos.gds(level, level) - pmos.gds(t - level, t - level, vdd - t))
    c_reg = node_caps(d, cload)["out"]
    return {"V_M": level, "V_tail2": t, "g_eff": float(g), "C_reg": c_reg, "tau": c_reg / float(g)}


def _stages(run):
    """Release and rise times (s) of the leading side, and dV0 (V) at the latch level."""
    times, f, out = run["times"], run["f"], run["out"]
    lead = int(np.argmin(f[-1]))
    t_release = shared._crossing(times, f[:, lead], run["release"], True)
    t0 = shared._crossing(times, out.max(axis=1), run["latch"], False)
    dv0 = float(abs(out[-1, 0] - out[-1, 1]))
    common = float(out[-1].mean())
    return t_release, t0, dv0, common


def timing(sizing, process, temp_c, vdd, vcm, vdiff, cload, table=None, shifts=None):
    """Delay and decision time (s) for a differential input vdiff (V) about vcm (V),
    with the stages behind them."""
    d = devices(sizing, process, temp_c, table, shifts)
    run = evaluate(d, vdd, vcm + vdiff / 2, vcm - vdiff / 2, cload, _reset_s(sizing))
    t_release, t0, dv0, common = _stages(run)
    regen = metastable(d, vdd, cload)
    found = {"release": run["release"], "latch": run["latch"], "tail1": run["tail1"],
             "t_release": t_release, "t0": t0, "dV0": dv0, "V_C": common, **regen}
    if not (math.isfinite(t_release) and math.isfinite(t0)) or dv0 <= 0:
        return {**found, "t_rise": math.inf, "tlatch": math.inf, "delay": math.inf,
                "decision": math.inf, "evaluate_need": math.inf}
    arguments = (t_release, t0 - t_release, regen["C_reg"], regen["g_eff"], vdd, dv0)
    return {**found, "t_rise": t0 - t_release, "evaluate_need": t0,
            "tlatch": float(tlatch_function(regen["C_reg"], regen["g_eff"], vdd, dv0)),
            "decision": float(decision_function(*arguments)),
            "delay": float(delay_function(*arguments, min(common, vdd / 2)))}


def _reset_s(sizing):
    return sizing["clock"]["reset_ns"] * 1e-9


def _imbalance(d, vdd, vinp, vinm, cload, reset_s):
    run = evaluate(d, vdd, vinp, vinm, cload, reset_s)
    if run["out"].max() < run["latch"]:
        raise ModelError("the outputs never reach the latch level")
    return float(run["out"][-1, 0] - run["out"][-1, 1])


def time_gains(sizing, process, temp_c, vdd, vcm, cload, table=None):
    """Input offset per unit threshold shift of M1, M3 and MR1: the output difference at
    the latch level that the shift leaves, over the one that the same input step leaves."""
    reset_s = _reset_s(sizing)
    per_volt = _imbalance(devices(sizing, process, temp_c, table), vdd,
                          vcm + THRESHOLD_STEP / 2, vcm - THRESHOLD_STEP / 2, cload, reset_s) / THRESHOLD_STEP
    if not (math.isfinite(per_volt) and per_volt > 0):
        raise ModelError(f"the outputs do not follow the input at {process}, {temp_c:g} C")
    return {name: _imbalance(devices(sizing, process, temp_c, table, {name: THRESHOLD_STEP}),
                             vdd, vcm, vcm, cload, reset_s) / THRESHOLD_STEP / per_volt
            for name in OFFSET_DEVICES}


def offset_sigma(sizing, process, temp_c, vdd, vcm, cload, residual_v, table=None):
    """Input-referred offset sigma (V) and the gains behind it; the latch's share is the
    measured residual."""
    gains = time_gains(sizing, process, temp_c, vdd, vcm, cload, table)
    d = devices(sizing, process, temp_c, table)
    sigmas = [sky130.vth_sigma_v(d[name].kind, d[name].w, d[name].l) for name in OFFSET_DEVICES]
    return float(offset_function(*gains.values(), *sigmas, residual_v)), gains


def energy(sizing, process, temp_c, vdd, vcm, cload, on_time, table=None):
    """Charge drawn from VDD and the clock pins in one decision at the delay bench's
    10 mV, times VDD (J). Stepped through the whole evaluate phase, Mtail2 feeds the
    crowbar through M7, M8, MR1 and MR2 and charges tail2 and the outputs; the reset then
    restores fn and fp and lifts tail1 through the input pair, and each clock charges its
    gates once."""
    d = devices(sizing, process, temp_c, table)
    run = evaluate(d, vdd, vcm + DECISION_INPUT / 2, vcm - DECISION_INPUT / 2, cload, _reset_s(sizing),
                   stop=on_time, whole=True)
    caps = run["caps"]
    nodes = caps["f"] * float((vdd - run["f"][-1]).sum()) + caps["tail1"] * run["tail1"]
    clocks = caps["CLK"] + caps["CLKB"]
    return float(shared.energy_function(vdd, nodes, run["supply"] / on_time, on_time, clocks))


def kickback(sizing, process, temp_c, vdd, vcm, ccolumn, cload=10e-15, table=None):
    """Step of the column node (V) over a decision: the input device turns on from off,
    its drain falling from VDD and its source from tail1's reset level to ground, so both
    overlaps and the channel that forms pull charge from the column."""
    d = devices(sizing, process, temp_c, table)
    device = d["M1"]
    found = levels(d, vdd, vcm, cload, _reset_s(sizing))
    channel = max(device.gate_cap() - 2 * device.overlap_cap(), 0.0) * max(vcm - device.vt, 0.0)
    return float(shared.kickback_function(device.overlap_cap(), vdd + found["tail1"], channel, ccolumn))


def reset_time(sizing, process, temp_c, vdd, cload, table=None, level=RESET_LEVEL):
    """Time from CLK falling until the output that was high is back under level times
    VDD (s): M3 restores fn, and MR1 on fn discharges the output."""
    d = devices(sizing, process, temp_c, table)
    caps = node_caps(d, cload)
    precharge, release = d["M3"], d["MR1"]
    count = int(round(RESET_STOP_S / TIME_STEP_S))
    fn, out = 0.0, vdd
    for index in range(count):
        fn += float(precharge.linear_current(vdd, vdd - fn)) * TIME_STEP_S / caps["f"]
        out -= float(release.linear_current(fn, out)) * TIME_STEP_S / caps["out"]
        if out <= level * vdd:
            return (index + 1) * TIME_STEP_S
    return math.inf


def low_common_mode_margin(sizing, process, temp_c, vdd, vcm_low, evaluate_s, cload, table=None):
    """Evaluate phase left after fn releases its output with both inputs at vcm_low (s);
    -inf where it never does."""
    d = devices(sizing, process, temp_c, table)
    run = evaluate(d, vdd, vcm_low, vcm_low, cload, _reset_s(sizing), stop=evaluate_s)
    t_release = shared._crossing(run["times"], run["f"][:, 0], run["release"], True)
    return evaluate_s - t_release if math.isfinite(t_release) else -math.inf


# Device outline (um): a finger's width plus the diffusion ends, times the contacted
# pitch of its fingers. Wells, taps and wiring are taken as doubling the devices' area,
# about what the NAND2 comparator's drawn block gives over its devices.
END_UM = 0.36
PITCH_UM = 0.48
WIRING_FACTOR = 2.0


def area(sizing):
    total = 0.0
    for size in sizing[topology.SECTION].values():
        total += (size["w"] / size["nf"] + 2 * END_UM) * (size["nf"] * (size["l"] + PITCH_UM) + PITCH_UM)
    return WIRING_FACTOR * total
