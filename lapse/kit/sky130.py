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
