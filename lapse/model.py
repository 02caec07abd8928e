"""Equation model of the eight-NAND2 comparator.

The delay follows the dynamic-comparator analysis. t0 is the discharge of A to I2's
switching threshold, the rise of C to the threshold of the output NAND and the common
fall of the outputs until they meet the rising C and D; tlatch is the regeneration of
I6 and I7 from the difference dV0 that the input left at that point. The closed forms
and the device law are sympy expressions turned into numpy functions, with the
constants of lapse/kit/sky130_devices.json.
"""

import json
import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

from lapse.topologies import nand2_comparator as topology
from lapse.kit import sky130
from lapse.kit.characterise import TABLE as DEFAULT_CONSTANTS
from lapse.kit.characterise import device_constants, load_device_constants

# Device law
VGS, VDS, VSB, K, VT, ALPHA, SMOOTH, DIBL, BODY, RATIO = sp.symbols(
    "V_gs V_ds V_sb k V_t alpha s eta gamma W_over_L", real=True)
V_REFERENCE = sp.Rational(9, 5)
SOFTPLUS = sp.Function("softplus")
SIGMOID = sp.Function("sigmoid")
OVERDRIVE = VGS - VT - DIBL * (V_REFERENCE - VDS) - BODY * VSB
DRIVE = SMOOTH * SOFTPLUS(OVERDRIVE / SMOOTH)
CURRENT = K * RATIO * DRIVE ** ALPHA
# softplus(x) = ln(1 + e^x), whose derivative is the logistic sigmoid
TRANSCONDUCTANCE = ALPHA * K * RATIO * DRIVE ** (ALPHA - 1) * SIGMOID(OVERDRIVE / SMOOTH)
_LAW_ARGS = (VGS, VDS, VSB, K, VT, ALPHA, SMOOTH, DIBL, BODY, RATIO)
_LAW_MODULES = [{"softplus": lambda x: np.logaddexp(0.0, x),
                 "sigmoid": lambda x: 0.5 * (1.0 + np.tanh(0.5 * x))}, "numpy"]
current_function = sp.lambdify(_LAW_ARGS, CURRENT, _LAW_MODULES)
gm_function = sp.lambdify(_LAW_ARGS, TRANSCONDUCTANCE, _LAW_MODULES)

# Delay
V_DD, C_A, V_M2, I_A, V_FT = sp.symbols("V_DD C_A V_M2 I_A V_ft", positive=True)
C_C, V_L, I_C = sp.symbols("C_C V_L I_C", positive=True)
C_OUT, V_SW, I_OUT, G_EFF, T_LEAD = sp.symbols("C_out V_sw I_out g_eff t_lead", positive=True)
C_REG = sp.symbols("C_reg", positive=True)
T_CM = sp.symbols("t_cm", positive=True)

T_A = C_A * (V_DD + V_FT - V_M2) / I_A
T_C = C_C * V_L / I_C
T_OUT = C_OUT * V_SW / I_OUT
T0 = T_A + T_C + T_OUT
DV0 = sp.Min(I_OUT / C_OUT * T_LEAD, V_SW)
TAU = C_REG / G_EFF
# The regeneration must multiply dV0 by VDD/2 over dV0. With a fixed tau this is the
# closed form tlatch = tau ln(VDD / (2 dV0)); the model lets tau follow the outputs'
# common level as it falls, and finds the time at which the integral of dt / tau
# reaches this log term.
REGENERATION = sp.log(V_DD / (2 * DV0))
TLATCH = sp.Max(TAU * REGENERATION, 0)
T_DECISION = T0 + TLATCH
DELAY = sp.Min(T_DECISION, T0 + T_CM)

# Offset
SIGMAS = sp.symbols("sigma_0:6", nonnegative=True)
GAINS = sp.symbols("g_0:6", real=True)
SIGMA_RESIDUAL = sp.symbols("sigma_res", nonnegative=True)
# Both halves count, so each device of I0 and I2 stands for its mirror in I1 and I3.
OFFSET_SIGMA = sp.sqrt(2 * sum((g * s) ** 2 for g, s in zip(GAINS, SIGMAS)) + SIGMA_RESIDUAL ** 2)

# Energy and kickback
Q_NODES, I_CROWBAR, T_ON, C_CLOCKS = sp.symbols("Q_nodes I_crowbar t_on C_clocks", nonnegative=True)
ENERGY = V_DD * (Q_NODES + I_CROWBAR * T_ON + C_CLOCKS * V_DD)
C_GD_IN, DV_MID, Q_CHANNEL, C_COLUMN = sp.symbols("C_gd_in dV_mid Q_channel C_column", nonnegative=True)
KICKBACK = (C_GD_IN * DV_MID + Q_CHANNEL) / C_COLUMN

_T0_ARGS = (V_DD, V_FT, C_A, V_M2, I_A, C_C, V_L, I_C, C_OUT, V_SW, I_OUT)
t0_function = sp.lambdify(_T0_ARGS, T0, "numpy")
dv0_function = sp.lambdify((C_OUT, V_SW, I_OUT, T_LEAD), DV0, "numpy")
regeneration_function = sp.lambdify((V_DD, C_OUT, V_SW, I_OUT, T_LEAD), REGENERATION, "numpy")
offset_function = sp.lambdify((*GAINS, *SIGMAS, SIGMA_RESIDUAL), OFFSET_SIGMA, "numpy")
energy_function = sp.lambdify((V_DD, Q_NODES, I_CROWBAR, T_ON, C_CLOCKS), ENERGY, "numpy")
kickback_function = sp.lambdify((C_GD_IN, DV_MID, Q_CHANNEL, C_COLUMN), KICKBACK, "numpy")

# Devices of one half whose threshold mismatch is referred to the input
OFFSET_DEVICES = ("I0.n_in", "I0.n_clk", "I0.p_in", "I2.p_a", "I2.n_a", "I2.n_e")
# Each device of one half by its kind and NAND2 pin
ROLES = {
    "I0": {"n_clk": ("nmos", "a"), "n_in": ("nmos", "b"), "p_clk": ("pmos", "a"), "p_in": ("pmos", "b")},
    "I2": {"n_a": ("nmos", "a"), "n_e": ("nmos", "b"), "p_a": ("pmos", "a"), "p_e": ("pmos", "b")},
    "I4": {"n_c": ("nmos", "a"), "n_clkn": ("nmos", "b"), "p_c": ("pmos", "a"), "p_clkn": ("pmos", "b")},
    "I6": {"n_c": ("nmos", "a"), "n_out": ("nmos", "b"), "p_c": ("pmos", "a"), "p_out": ("pmos", "b")},
}
# The race is stepped on a 2 ps grid, and a 1 mV shift moves t0 by well under a step:
# the input device's own gain then came out anywhere from 0.9 to 1.4 as its width moved by
# 20 nm. 5 mV keeps it within 2% of 1.
THRESHOLD_STEP = 5e-3
BISECTION_STEPS = 60
STACK_STEPS = 30
GRID_POINTS = 91
WEAK_SATURATION_V = 0.1
TIME_STEPS = 1000
STOP_S = 2e-9
REGENERATION_STOP_S = 4e-9


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    nf: int
    constants: dict

    def _args(self, vgs, vds, vsb):
        c = self.constants
        return (vgs, vds, vsb, c["k"], c["vt"], c["alpha"], c["smooth_v"], c["dibl"], c["body"],
                self.w / self.l)

    def current(self, vgs, vds, vsb=0.0):
        """Saturated drain current (A) at gate, drain and source-bulk voltage magnitudes (V)."""
        return current_function(*self._args(vgs, vds, vsb))

    def gm(self, vgs, vds, vsb=0.0):
        return gm_function(*self._args(vgs, vds, vsb))

    def gds(self, vgs, vds, vsb=0.0):
        """Output conductance, from the threshold's drain dependence."""
        return self.constants["dibl"] * self.gm(vgs, vds, vsb)

    def linear_current(self, vgs, vds, vsb=0.0):
        """Current below saturation, on the square-law shape between zero drain voltage
        and the saturation voltage scaled from its value at full drive."""
        c = self.constants
        full = max(1.8 - c["vt"], 1e-3)
        drive = c["smooth_v"] * np.logaddexp(0.0, (vgs - c["vt"] - c["body"] * vsb) / c["smooth_v"])
        # in weak inversion the current saturates within a few thermal voltages
        vdsat = np.maximum(c["vdsat"] * (drive / full) ** (c["alpha"] / 2), WEAK_SATURATION_V)
        x = np.clip(vds / vdsat, 0.0, 1.0)
        return self.current(vgs, np.maximum(vds, vdsat), vsb) * (2 * x - x * x)

    def resistance(self, vgs):
        """On-resistance at a low drain voltage (ohm)."""
        c = self.constants
        full = 1.8 - c["vt"]
        drive = np.maximum(vgs - c["vt"], 1e-3)
        return c["ron_ohm_um"] / self.w * (full / drive) ** c["alpha"]

    @property
    def vt(self):
        return self.constants["vt"]

    def gate_cap(self):
        return self.constants["cg_on_f_per_um"] * self.w

    def overlap_cap(self):
        return self.constants["cgdo_f_per_um"] * self.w

    def drain_cap(self):
        """Junction and overlap of the drain; with nf fingers only every other diffusion
        is a drain, as the schematic's ad and pd give it."""
        c = self.constants
        junction = max(c["cd_off_f_per_um"] - c["cgdo_f_per_um"], 0.0) * self.w
        # a fractional count, from the sizing loop's smooth steps, takes the mean share
        drains = (self.nf + 1) // 2 if float(self.nf).is_integer() else (self.nf + 1) / 2
        return self.overlap_cap() + junction * drains / self.nf


_DEFAULT_TABLE = {}


def _default_table():
    """The committed constants, read once for each change of the file."""
    path = DEFAULT_CONSTANTS
    stamp = path.stat().st_mtime_ns if path.exists() else None
    if _DEFAULT_TABLE.get("stamp") != stamp or "table" not in _DEFAULT_TABLE:
        _DEFAULT_TABLE.clear()
        _DEFAULT_TABLE["table"] = load_device_constants()
        _DEFAULT_TABLE["stamp"] = stamp
    return _DEFAULT_TABLE["table"]


def devices(sizing, process, temp_c, table=None, shifts=None):
    """Every device of one half by role, at one process and temperature; shifts adds a
    threshold shift (V) to the named devices."""
    if table is None:
        table = _default_table()
    shifts = shifts or {}
    unknown = set(shifts) - {f"{gate}.{role}" for gate, roles in ROLES.items() for role in roles}
    if unknown:
        raise ModelError(f"no device named {', '.join(sorted(unknown))}")
    found = {}
    for gate, roles in ROLES.items():
        for role, (kind, pin) in roles.items():
            size = topology.pin_size(sizing["gates"][gate], kind, pin)
            constants = device_constants(kind, process, temp_c, size["l"], table)
            name = f"{gate}.{role}"
            if name in shifts:
                constants = dict(constants, vt=constants["vt"] + shifts[name])
            found[name] = Device(kind, size["w"], size["l"], size["nf"], constants)
    return found


def _bisect(function, low, high):
    """Root of an increasing function between low and high, by a fixed count of halvings."""
    if not function(low) <= 0 <= function(high):
        return math.nan
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def _stack(top, bottom, top_gate, bottom_gate, drain):
    """Current of two series nMOS at the node voltage between them where both carry the
    same current, each saturated or not as its voltages give."""
    top_gate, bottom_gate, drain = np.broadcast_arrays(
        np.asarray(top_gate, dtype=float), np.asarray(bottom_gate, dtype=float),
        np.maximum(np.asarray(drain, dtype=float), 1e-4))
    low, high = np.zeros_like(drain), drain.copy()
    for _ in range(STACK_STEPS):
        middle = 0.5 * (low + high)
        above = bottom.linear_current(bottom_gate, middle) > top.linear_current(
            top_gate - middle, drain - middle, middle)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    current = bottom.linear_current(bottom_gate, 0.5 * (low + high))
    return float(current) if current.ndim == 0 else current


def node_caps(d, cload):
    """Switched capacitance of each node of one half (F)."""
    return {
        "A": (d["I0.n_clk"].drain_cap() + d["I0.p_clk"].drain_cap() + d["I0.p_in"].drain_cap()
              + d["I2.n_a"].gate_cap() + d["I2.p_a"].gate_cap()),
        "mid": d["I0.n_in"].drain_cap() + d["I0.n_clk"].drain_cap(),
        "C": (d["I2.n_a"].drain_cap() + d["I2.p_a"].drain_cap() + d["I2.p_e"].drain_cap()
              + d["I4.n_c"].gate_cap() + d["I4.p_c"].gate_cap()
              + d["I6.n_c"].gate_cap() + d["I6.p_c"].gate_cap()),
        "E": (d["I4.n_c"].drain_cap() + d["I4.p_c"].drain_cap() + d["I4.p_clkn"].drain_cap()
              + d["I2.n_e"].gate_cap() + d["I2.p_e"].gate_cap()),
        # the cross-coupled gates swing against the other output, so their overlap counts twice
        "out": (cload + d["I6.n_c"].drain_cap() + d["I6.p_c"].drain_cap() + d["I6.p_out"].drain_cap()
                + d["I6.n_out"].gate_cap() + d["I6.p_out"].gate_cap()
                + d["I6.n_out"].overlap_cap() + d["I6.p_out"].overlap_cap()),
        # node between the output NAND's nMOS, which follows the output once C is high
        "out_mid": d["I6.n_c"].drain_cap() + d["I6.n_out"].drain_cap(),
        "CLK": d["I0.n_clk"].gate_cap() + d["I0.p_clk"].gate_cap(),
        "CLKN": d["I4.n_clkn"].gate_cap() + d["I4.p_clkn"].gate_cap(),
    }


def switching_threshold(d, vdd):
    """I2 with E high: the pMOS on A against the nMOS stack, both saturated."""
    def excess(v):
        return _stack(d["I2.n_a"], d["I2.n_e"], v, vdd, v) - d["I2.p_a"].current(vdd - v, vdd - v)

    # Two vectorised grids, the second inside the first one's bracket, then a straight
    # line between the last two points: the same root as a long bisection to a few uV.
    low, high = 0.0, vdd
    for _ in range(2):
        grid = np.linspace(low, high, GRID_POINTS)
        values = excess(grid)
        above = np.nonzero(values > 0)[0]
        if len(above) == 0 or above[0] == 0:
            return math.nan
        index = int(above[0])
        low, high = float(grid[index - 1]), float(grid[index])
    fraction = -values[index - 1] / (values[index] - values[index - 1])
    return low + fraction * (high - low)


def metastable_level(d, vdd):
    """Both outputs at one level with C and D high: the bottom nMOS of each output NAND
    against the pMOS driven by the other output."""
    def excess(v):
        return d["I6.n_out"].current(v, v) - d["I6.p_out"].current(vdd - v, vdd - v)

    return _bisect(excess, 0.0, vdd)


_TABLES = {}
TABLE_CACHE_SIZE = 64


def _cached(key, build):
    """A table that depends only on the devices and the supply, built once for each; the
    sizing loop asks for the same ones many times."""
    key = tuple(_device_key(part) if isinstance(part, Device) else part for part in key)
    if key not in _TABLES:
        if len(_TABLES) >= TABLE_CACHE_SIZE:
            _TABLES.clear()
        _TABLES[key] = build()
    return _TABLES[key]


def _device_key(device):
    return (device.kind, device.w, device.l, device.nf, json.dumps(device.constants, sort_keys=True))


class _Table:
    """A function of two voltages, tabulated on a grid and read bilinearly."""

    def __init__(self, x, y, values):
        self.x, self.y, self.values = x, y, values
        self.step_x, self.step_y = x[1] - x[0], y[1] - y[0]

    def __call__(self, x, y):
        fx = min(max((x - self.x[0]) / self.step_x, 0.0), len(self.x) - 1.000001)
        fy = min(max((y - self.y[0]) / self.step_y, 0.0), len(self.y) - 1.000001)
        i, j = int(fx), int(fy)
        u, v = fx - i, fy - j
        table = self.values
        return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def _trajectory(cap, start, current, times):
    """Voltage of one node (V) on a fixed time grid, from its start and the current
    into it, current(step, voltage), by explicit steps."""
    values = np.empty_like(times)
    values[0] = start
    step = times[1] - times[0]
    for index in range(len(times) - 1):
        values[index + 1] = values[index] + current(index, values[index]) * step / cap
    return values


def _crossing(times, values, level, falling):
    """First time at which values pass level, interpolated; inf if they never do."""
    passed = values <= level if falling else values >= level
    hits = np.nonzero(passed)[0]
    if len(hits) == 0:
        return math.inf
    index = int(hits[0])
    if index == 0:
        return float(times[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def race(d, vdd, vin, cload):
    """t0 and its pieces (s, A, F, V) for one half with its input at vin (V). A, C and the
    output are stepped in time, each driven by the node before it, and each piece is then
    written as capacitance times swing over its mean current."""
    caps = node_caps(d, cload)
    v_m2 = switching_threshold(d, vdd)
    v_l = d["I6.n_c"].vt
    result = {"V_M2": v_m2, "C_A": caps["A"], "C_C": caps["C"], "C_out": caps["out"]}
    inf = {"t0": math.inf, "t_A": math.inf, "t_C": math.inf, "t_out": math.inf}
    if not math.isfinite(v_m2):
        return {**result, **inf}
    times = np.linspace(0.0, STOP_S, TIME_STEPS + 1)

    # A falls: the input device pulls, the input pMOS fights. CLK rising first lifts A
    # through the clock devices' gate-drain overlap.
    v_ft = vdd * (d["I0.n_clk"].overlap_cap() + d["I0.p_clk"].overlap_cap()) / caps["A"]
    clock, source, fight_device = d["I0.n_clk"], d["I0.n_in"], d["I0.p_in"]

    # The node under the clock device settles where that device, saturated and lifted off
    # its bulk, carries the input device's current. Once A comes within the clock
    # device's overdrive of it, the clock device leaves saturation, and its channel and
    # that node follow A, so A carries the clock device's whole gate as well.
    pull_high = source.current(vin, vdd)
    mid = _bisect(lambda v: pull_high - clock.current(vdd - v, vdd - v, v), 0.0, vdd)
    if not math.isfinite(mid):
        return {**result, **inf}
    overdrive = max(vdd - mid - clock.vt - clock.constants["body"] * mid, 0.05)
    tracking = caps["mid"] + clock.gate_cap()

    def a_net(a):
        a = np.maximum(a, 0.0)
        lift = np.minimum(source.current(vin, a) * clock.resistance(vdd), a)
        pull = source.linear_current(vin, a - lift)
        net = -(pull - fight_device.linear_current(vdd - vin, vdd - a))
        share = np.clip((mid + overdrive - a) / overdrive, 0.0, 1.0)
        return net * caps["A"] / (caps["A"] + share * tracking)

    # A's current depends on A alone, so it is tabulated once and read by interpolation
    a_levels = np.linspace(0.0, vdd + v_ft, 4 * GRID_POINTS)
    a_currents = a_net(a_levels)

    def a_current(index, a):
        return float(np.interp(a, a_levels, a_currents))

    a_wave = _trajectory(caps["A"], vdd + v_ft, a_current, times)
    t_a = _crossing(times, a_wave, v_m2, True)
    if not math.isfinite(t_a):
        return {**result, **inf}

    # C rises through I2's pMOS while A keeps falling, against I2's nMOS stack
    pmos, top, bottom = d["I2.p_a"], d["I2.n_a"], d["I2.n_e"]
    grid = np.linspace(0.0, vdd, GRID_POINTS)

    def c_values():
        a_grid, c_grid = np.meshgrid(grid, grid, indexing="ij")
        return (pmos.linear_current(vdd - a_grid, vdd - c_grid)
                - _stack(top, bottom, a_grid, vdd, c_grid))

    c_table = _Table(grid, grid, _cached(("C", vdd, pmos, top, bottom), c_values))

    a_seen = np.interp(t_a + times, times, a_wave)

    def c_current(index, c):
        return c_table(float(a_seen[index]), c)

    c_wave = _trajectory(caps["C"], 0.0, c_current, times)
    t_c = _crossing(times, c_wave, v_l, False)
    if not math.isfinite(t_c):
        return {**result, **inf, "t_A": t_a}

    # the outputs fall together, driven by the rising C, until the other side's pMOS turns on
    upper, lower = d["I6.n_c"], d["I6.n_out"]

    # Both outputs fall together here, so each bottom nMOS sees the other output at about
    # its own level.
    def out_values():
        gate_grid, out_grid = np.meshgrid(grid, grid, indexing="ij")
        return _stack(upper, lower, gate_grid, out_grid, out_grid)

    out_table = _Table(grid, grid, _cached(("out", vdd, upper, lower), out_values))

    c_seen = np.interp(t_c + times, times, c_wave)

    def out_current(index, out):
        return -out_table(float(c_seen[index]), out)

    out_wave = _trajectory(caps["out"], vdd, out_current, times)
    # Regeneration starts where the falling outputs meet the rising C and D: from there
    # on the cross-coupled bottom nMOS, not the top one, sets each output's current.
    t_out = _crossing(times, out_wave - c_seen, 0.0, True)
    if not math.isfinite(t_out):
        return {**result, **inf, "t_A": t_a, "t_C": t_c}
    # after t_out the leading output falls alone, its bottom nMOS held on by the other one
    c_end = float(np.interp(t_c + t_out, times, c_wave))
    swing = vdd - c_end
    slope_out = _stack(upper, lower, c_end, vdd, c_end) / caps["out"]

    values = dict(V_DD=vdd, V_ft=v_ft, C_A=caps["A"], V_M2=v_m2, I_A=caps["A"] * (vdd + v_ft - v_m2) / t_a,
                  C_C=caps["C"], V_L=v_l, I_C=caps["C"] * v_l / t_c,
                  C_out=caps["out"], V_sw=swing, I_out=caps["out"] * swing / t_out)
    t0 = float(t0_function(*[values[str(symbol)] for symbol in _T0_ARGS]))
    return {**result, **values, "t_A": t_a, "t_C": t_c, "t_out": t_out, "t0": t0,
            "slope_out": slope_out}


def latch(d, vdd, cload):
    """The output latch at its metastable level, where regeneration is slowest."""
    caps = node_caps(d, cload)
    level = metastable_level(d, vdd)
    c_reg = caps["out"] + caps["out_mid"]
    g_eff = _transconductance(d, vdd, level)
    return {"V_ML": level, "g_eff": g_eff, "C_reg": c_reg, "tau": c_reg / g_eff}


def _transconductance(d, vdd, level):
    """Regenerative transconductance of one output NAND with both outputs at level (V):
    the stack's current against its bottom gate, plus the pMOS on the other output, less
    both output conductances."""
    upper, lower, pmos = d["I6.n_c"], d["I6.n_out"], d["I6.p_out"]
    step = 1e-3
    g_n = (_stack(upper, lower, vdd, level + step, level)
           - _stack(upper, lower, vdd, level - step, level)) / (2 * step)
    g = (g_n + pmos.gm(vdd - level, vdd - level) - pmos.gds(vdd - level, vdd - level)
         - lower.gds(level, level))
    return float(g) if np.ndim(g) == 0 else g


def common_fall(d, vdd, cload, start):
    """Both outputs falling together from start (V) towards the metastable level: the
    times (s), their level (V) and the regeneration accumulated, the integral of dt/tau."""
    caps = node_caps(d, cload)
    c_reg = caps["out"] + caps["out_mid"]
    upper, lower, pmos = d["I6.n_c"], d["I6.n_out"], d["I6.p_out"]
    times = np.linspace(0.0, REGENERATION_STOP_S, TIME_STEPS + 1)
    step = times[1] - times[0]
    levels = np.empty_like(times)
    gains = np.empty_like(times)
    levels[0], gains[0] = start, 0.0
    grid = np.linspace(0.0, vdd, GRID_POINTS)
    net = _stack(upper, lower, vdd, grid, grid) - pmos.current(vdd - grid, vdd - grid)
    rate = np.maximum(_transconductance(d, vdd, grid), 0.0) / c_reg
    for index in range(TIME_STEPS):
        level = levels[index]
        levels[index + 1] = level - float(np.interp(level, grid, net)) * step / caps["out"]
        gains[index + 1] = gains[index] + float(np.interp(level, grid, rate)) * step
    return times, levels, gains


def timing(sizing, process, temp_c, vdd, vcm, vdiff, cload, table=None, shifts=None):
    """Delay and decision time (s) for a differential input vdiff (V) about vcm (V)."""
    d = devices(sizing, process, temp_c, table, shifts)
    # the halves are equal, so the side with the higher input is the winner either way
    win = race(d, vdd, vcm + abs(vdiff) / 2, cload)
    lose = race(d, vdd, vcm - abs(vdiff) / 2, cload)
    regen = latch(d, vdd, cload)
    found = {"t0": win["t0"], "t_A": win["t_A"], "t_C": win["t_C"], "t_out": win["t_out"],
             "V_M2": win["V_M2"], "t_A_later": lose["t_A"], "t_C_later": lose["t_C"],
             "evaluate_need": lose["t_A"] + lose["t_C"], **regen}
    if not math.isfinite(win["t0"]):
        return {**found, "delay": math.inf, "decision": math.inf, "lead": math.nan,
                "dV0": 0.0, "tlatch": math.inf}
    lead = lose["t0"] - win["t0"]
    if lead <= 0:
        return {**found, "delay": math.inf, "decision": math.inf, "lead": lead,
                "dV0": 0.0, "tlatch": math.inf}
    # a loser that never fires leaves lead infinite, and dV0 then takes the whole swing
    dv0 = float(dv0_function(win["C_out"], win["V_sw"], win["I_out"], lead))
    needed = float(regeneration_function(vdd, win["C_out"], win["V_sw"], win["I_out"], lead))
    times, levels, gains = common_fall(d, vdd, cload, vdd - win["V_sw"])
    t_latch = 0.0 if needed <= 0 else _crossing(times, gains, needed, False)
    # A winner that leads by more than t_out falls on alone, its bottom nMOS held on by
    # the other output, and that may decide first.
    if lead > win["t_out"]:
        t_latch = min(t_latch, max(vdd / 2 - win["V_sw"], 0.0) / win["slope_out"])
    decision = win["t0"] + t_latch
    # Where the common level passes VDD/2 first, the leading output crosses with it
    delay = min(decision, win["t0"] + _crossing(times, levels, vdd / 2, True))
    return {**found, "delay": delay, "decision": decision, "lead": lead, "dV0": dv0,
            "tlatch": t_latch}


def time_gains(sizing, process, temp_c, vdd, vcm, cload, table=None):
    """Input offset per unit threshold shift of each device of one half, the ratio of
    the shift of that half's t0 to the one that the input gives."""
    base = race(devices(sizing, process, temp_c, table), vdd, vcm, cload)["t0"]
    moved = race(devices(sizing, process, temp_c, table), vdd, vcm + THRESHOLD_STEP, cload)["t0"]
    per_volt = (moved - base) / THRESHOLD_STEP
    if not (math.isfinite(per_volt) and per_volt < 0):
        raise ModelError(f"the race does not respond to its input at {process}, {temp_c:g} C")
    gains = {}
    for name in OFFSET_DEVICES:
        shifted = race(devices(sizing, process, temp_c, table, {name: THRESHOLD_STEP}),
                       vdd, vcm, cload)["t0"]
        gains[name] = -((shifted - base) / THRESHOLD_STEP) / per_volt
    return gains


# I6's nMOS in the hand sizing, at which the residual was measured (measured.json). Most
# of the residual is that device and its mirror, so it scales with their mismatch.
RESIDUAL_NMOS_UM = (2.0, 0.15)


def residual_share(sizing, residual_v):
    """The measured residual, scaled by Pelgrom's law from its I6 nMOS to this one's."""
    size = topology.pin_size(sizing["gates"]["I6"], "nmos", "b")
    return residual_v * (sky130.vth_sigma_v("nmos", size["w"], size["l"])
                         / sky130.vth_sigma_v("nmos", *RESIDUAL_NMOS_UM))


def offset_sigma(sizing, process, temp_c, vdd, vcm, cload, residual_v, table=None):
    """Input-referred offset sigma (V) and the time gains behind it."""
    gains = time_gains(sizing, process, temp_c, vdd, vcm, cload, table)
    d = devices(sizing, process, temp_c, table)
    sigmas = [sky130.vth_sigma_v(d[name].kind, d[name].w, d[name].l) for name in OFFSET_DEVICES]
    return float(offset_function(*gains.values(), *sigmas, residual_share(sizing, residual_v))), gains


def energy(sizing, process, temp_c, vdd, vcm, cload, on_time, table=None):
    """Charge drawn from VDD and the clock pins in one decision, times VDD (J)."""
    d = devices(sizing, process, temp_c, table)
    caps = node_caps(d, cload)
    # A, B, C, D, E and F swing and return once each, and one output falls and returns
    nodes = (2 * (caps["A"] + caps["C"] + caps["E"]) + caps["out"]) * vdd
    crowbar = 2 * d["I0.p_in"].current(vdd - vcm, vdd)
    clocks = 2 * (caps["CLK"] + caps["CLKN"])
    return float(energy_function(vdd, nodes, crowbar, on_time, clocks))


def clock_charges(sizing, process, temp_c, vdd, cload, table=None):
    """Charge (C) that each clock pin takes in one cycle, the gates of both halves."""
    caps = node_caps(devices(sizing, process, temp_c, table), cload)
    return {pin: 2 * caps[pin] * vdd for pin in ("CLK", "CLKN")}


def kickback(sizing, process, temp_c, vdd, vcm, ccolumn, cload=10e-15, table=None):
    """Largest step of the column node (V) at either CLK edge, from the node between
    I0's nMOS coupling through the input device."""
    return largest_step(kickback_steps(sizing, process, temp_c, vdd, vcm, ccolumn, cload, table))


def largest_step(steps):
    return max(abs(step) for step in steps)


def kickback_steps(sizing, process, temp_c, vdd, vcm, ccolumn, cload=10e-15, table=None):
    """Steps of the column node (V) when CLK rises and when it falls."""
    d = devices(sizing, process, temp_c, table)
    caps = node_caps(d, cload)
    device, clock = d["I0.n_in"], d["I0.n_clk"]
    channel_cap = max(device.gate_cap() - 2 * device.overlap_cap(), 0.0)

    # CLK rising: A shares its charge with the node under it as the clock device turns
    # on. The input device is saturated, so only its overlap and about a third of its
    # channel charge couple back.
    jump = vdd * caps["A"] / (caps["A"] + caps["mid"])
    channel = channel_cap * max(vcm - device.vt, 0.0) / 3
    rising = float(kickback_function(device.overlap_cap(), jump, channel, ccolumn))

    # CLK falling: the clock device, on with A and the node under it near ground, dumps
    # half its channel charge and its overlap charge onto that node and drives it below
    # ground. The input device is then in its linear region, so half its channel couples.
    clock_channel = max(clock.gate_cap() - 2 * clock.overlap_cap(), 0.0) * max(vdd - clock.vt, 0.0)
    dumped = clock_channel / 2 + clock.overlap_cap() * vdd
    drop = dumped / (caps["mid"] + channel_cap / 2 + device.overlap_cap())
    falling = -float(kickback_function(device.overlap_cap() + channel_cap / 2, drop, 0.0, ccolumn))
    return rising, falling


def low_common_mode_margin(sizing, process, temp_c, vdd, vcm_low, evaluate, cload, table=None):
    """Evaluate phase left after A reaches I2's threshold with both inputs at vcm_low
    (s); -inf where A never gets there."""
    values = race(devices(sizing, process, temp_c, table), vdd, vcm_low, cload)
    return evaluate - values["t_A"]


# Outline of the generator's block (um), read off its drawn cells. Rows of fingers are
# 0.28 um apart, the pMOS rows start 1.135 um above the nMOS ones, the rails and taps
# add 1.595 um, and the metal2 tracks under the nMOS rows need 3.4 um at least.
ROW_GAP_UM = 0.28
CHANNEL_UM = 1.135
RAILS_UM = 1.595
TRACKS_UM = 3.4
# a gate of I2 to I7 across the row, beside its gate lengths
GATE_WIDTH_UM = 1.857
SHORTEST_PITCH_UM = 0.185
# the pair cell: from the centre line to the input poly, each junction between fingers
# (wider where the two fingers differ in width), and from the clock poly to the edge
PAIR_CENTRE_UM = 0.325
JUNCTION_UM = 0.29
WIDER_JUNCTION_UM = 0.365
PAIR_EDGE_UM = 0.675


def _rows_height(sizes):
    """Height of the finger rows of one or two devices, where row r holds the r-th finger
    of each. It runs smoothly in a fractional finger count, as the solver's steps give."""
    counts = [float(size["nf"]) for size in sizes]
    fingers = [size["w"] / size["nf"] for size in sizes]
    shared = min(counts)
    more = max(range(len(sizes)), key=lambda index: counts[index])
    return (shared * max(fingers) + (counts[more] - shared) * fingers[more]
            + ROW_GAP_UM * (counts[more] - 1))


def _pair_width(clock, inputs):
    """Width of I0 and I1 drawn as one cell, from the clock and input devices by kind."""
    reach = 0.0
    for kind in ("nmos", "pmos"):
        clk, vin = clock[kind], inputs[kind]
        same = abs(clk["w"] / clk["nf"] - vin["w"] / vin["nf"]) < 1e-9
        junction = JUNCTION_UM if same else WIDER_JUNCTION_UM
        # an input length of an odd count of 5 nm steps loses one step on the centre side
        odd = 0.005 if round(vin["l"] / 0.005) % 2 else 0.0
        reach = max(reach, PAIR_CENTRE_UM + odd + vin["l"] + junction + clk["l"] / 2)
    return 2 * (reach + clock["nmos"]["l"] / 2 + PAIR_EDGE_UM)


def area(sizing):
    """Outline of the one-row block (um2): the pair cell, the other gates side by side, and
    the tallest pMOS and deepest nMOS rows of any gate."""
    gates = sizing["gates"]
    sizes = {(kind, pin): topology.pin_size(gates["I0"], kind, pin)
             for kind in ("nmos", "pmos") for pin in ("a", "b")}
    width = _pair_width({kind: sizes[kind, "a"] for kind in ("nmos", "pmos")},
                        {kind: sizes[kind, "b"] for kind in ("nmos", "pmos")})
    top = CHANNEL_UM + _rows_height([sizes["pmos", "a"], sizes["pmos", "b"]])
    depth = max(_rows_height([sizes["nmos", "a"], sizes["nmos", "b"]]), TRACKS_UM)
    for name, gate in gates.items():
        if name in topology.SPLIT_GATES:
            continue
        width += 2 * max(gate["nmos"]["l"], gate["pmos"]["l"], SHORTEST_PITCH_UM) + GATE_WIDTH_UM
        top = max(top, CHANNEL_UM + _rows_height([gate["pmos"]]))
        depth = max(depth, _rows_height([gate["nmos"]]))
    return width * (top + depth + RAILS_UM)


RESET_LEVEL = 0.99
RESET_STOP_S = 3e-9


def reset_time(sizing, process, temp_c, vdd, cload, table=None, level=RESET_LEVEL):
    """Time from CLKN falling until the output that was low is back at 99% of VDD (s).
    E rises through I5's CLKN pMOS, C then falls through I2's nMOS stack with A high,
    and the low output rises through I6's pMOS on C."""
    d = devices(sizing, process, temp_c, table)
    caps = node_caps(d, cload)
    times = np.linspace(0.0, RESET_STOP_S, TIME_STEPS + 1)
    grid = np.linspace(0.0, vdd, GRID_POINTS)

    e_levels = grid
    e_currents = d["I4.p_clkn"].linear_current(vdd, vdd - e_levels)
    e_wave = _trajectory(caps["E"], 0.0, lambda index, e: float(np.interp(e, e_levels, e_currents)),
                         times)

    pull_up, top, bottom = d["I2.p_e"], d["I2.n_a"], d["I2.n_e"]
    e_grid, c_grid = np.meshgrid(grid, grid, indexing="ij")
    c_table = _Table(grid, grid, pull_up.linear_current(vdd - e_grid, vdd - c_grid)
                     - _stack(top, bottom, vdd, e_grid, c_grid))
    c_wave = _trajectory(caps["C"], vdd, lambda index, c: c_table(float(e_wave[index]), c), times)

    pmos, upper, lower = d["I6.p_c"], d["I6.n_c"], d["I6.n_out"]
    gate_grid, out_grid = np.meshgrid(grid, grid, indexing="ij")
    out_table = _Table(grid, grid, pmos.linear_current(vdd - gate_grid, vdd - out_grid)
                       - _stack(upper, lower, gate_grid, vdd, out_grid))
    out_wave = _trajectory(caps["out"], 0.0, lambda index, out: out_table(float(c_wave[index]), out),
                           times)
    return _crossing(times, out_wave, level * vdd, False)
