"""SKY130 1.8 V devices as LAPSE sizes them."""

import math
import numbers
from decimal import ROUND_CEILING, ROUND_HALF_UP, Decimal

NAME = "sky130"

# Drawing grid
GRID_UM = 0.005

# Device names and minimums
DEVICES = {
    "nmos": {"model": "sky130_fd_pr__nfet_01v8", "w_min_um": 0.42, "l_min_um": 0.15},
    "pmos": {"model": "sky130_fd_pr__pfet_01v8", "w_min_um": 0.42, "l_min_um": 0.15},
}

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Process corners of the device models, and the resistor and capacitor corners that
# extraction may take beside them
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_CORNERS = ("high", "low")


def grid_steps(value_um):
    """Whole grid steps in value_um, or None when it is off the grid."""
    steps = round(value_um / GRID_UM)
    if abs(steps * GRID_UM - value_um) > 1e-9:
        return None
    return steps


_STEPS_PER_UM = round(1 / GRID_UM)


def _steps(value_um, name):
    """value_um in grid steps as an exact Decimal, from the number as it is written."""
    if isinstance(value_um, bool) or not isinstance(value_um, numbers.Real):
        raise ValueError(f"{name} must be a number in um, not {value_um!r}")
    value = float(value_um)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number in um, not {value_um!r}")
    return Decimal(repr(value)) * _STEPS_PER_UM


def snap_um(value_um, minimum_um):
    """value_um rounded to the nearest point of the grid (halves up), and raised to
    minimum_um, itself taken up onto the grid, when it falls under it."""
    value = _steps(value_um, "the size")
    if value <= 0:
        raise ValueError(f"the size must be positive, not {value_um!r} um")
    minimum = _steps(minimum_um, "the minimum")
    if minimum < 0:
        raise ValueError(f"the minimum must not be negative, not {minimum_um!r} um")
    steps = max(int(value.to_integral_value(ROUND_HALF_UP)),
                int(minimum.to_integral_value(ROUND_CEILING)))
    return steps / _STEPS_PER_UM


def snap_device(kind, w_um, l_um, nf):
    """(W, L, nf) of one device on the grid: L snapped and at least the minimum length,
    each of the nf fingers snapped and at least the minimum width, W nf fingers wide."""
    if kind not in DEVICES:
        raise ValueError(f"unknown device kind {kind!r} (known: {', '.join(sorted(DEVICES))})")
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral) or nf < 1:
        raise ValueError(f"nf must be a whole number of at least 1, not {nf!r}")
    nf = int(nf)
    limits = DEVICES[kind]
    for name, value in (("W", w_um), ("L", l_um)):
        if _steps(value, name) <= 0:
            raise ValueError(f"{name} must be positive, not {value!r} um")
    length = snap_um(l_um, limits["l_min_um"])
    finger = snap_um(float(w_um) / nf, limits["w_min_um"])
    finger_steps = round(finger * _STEPS_PER_UM)
    return finger_steps * nf / _STEPS_PER_UM, length, nf


# Threshold mismatch, as the kit's continuous models draw it (models_global.spice and
# models_fet.spice under libs.tech/combined/continuous): one Gaussian delvto per device,
# of sigma A / sqrt(W L) in V with W and L in um. The nfet_01v8 term is then scaled by
# the same width and length factors as the corner shift; the pfet_01v8 term is not.
MISMATCH_VTH_V_UM = {"nmos": 3.356e-3, "pmos": 5.856e-3}


def vth_sigma_v(kind, w_um, l_um):
    """Sigma of one device's threshold (V) in a mismatch sample, from its total W and L."""
    if kind not in MISMATCH_VTH_V_UM:
        raise ValueError(f"unknown device kind '{kind}' (known: nmos, pmos)")
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"device size must be positive, not W={w_um} L={l_um}")
    sigma = MISMATCH_VTH_V_UM[kind] / (w_um * l_um) ** 0.5
    if kind == "nmos":
        sigma *= (
            (0.008 * 8 / l_um + 0.992)
            * (0.035 * 7 / w_um + 0.965)
            * (0.001 * 56 / (w_um * l_um) + 0.999)
        )
    return sigma
