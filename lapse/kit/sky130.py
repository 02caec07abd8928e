"""SKY130 1.8 V devices as LAPSE sizes them."""

NAME = "sky130"

# Drawing grid
GRID_UM = 0.005

# Device names and minimums
DEVICES = {
    "nmos": {"model": "sky130_fd_pr__nfet_01v8", "w_min_um": 0.42, "l_min_um": 0.15},
    "pmos": {"model": "sky130_fd_pr__pfet_01v8", "w_min_um": 0.42, "l_min_um": 0.15},
}

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def grid_steps(value_um):
    """Whole grid steps in value_um, or None when it is off the grid."""
    steps = round(value_um / GRID_UM)
    if abs(steps * GRID_UM - value_um) > 1e-9:
        return None
    return steps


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
