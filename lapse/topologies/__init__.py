"""The comparator topologies that LAPSE sizes, one module each.

Each module names its devices and pairs, its sizing variables with their ranges, the
devices whose mismatch the model refers to the input, its clocks and their phases, the
reset level and deciding edge of its outputs, the window in which a decision must hold,
its bench folder and whether a layout generator exists. The physics, the kit and
Pelgrom's law are shared.
"""

from lapse.topologies import double_tail, nand2_comparator

TOPOLOGIES = {module.NAME: module for module in (nand2_comparator, double_tail)}

# Deck parameter of each clock phase, in the order a cycle runs them
PHASE_PARAMETERS = {"evaluate": "teval", "overlap": "tover", "hold": "thold", "reset": "treset"}


def get_topology(name):
    if not isinstance(name, str) or name not in TOPOLOGIES:
        raise ValueError(f"unknown topology {name!r} (known: {', '.join(TOPOLOGIES)})")
    return TOPOLOGIES[name]


def phase_list(topology):
    """The topology's phases as a sentence names them: evaluate, overlap, hold and reset."""
    phases = list(topology.PHASES)
    return phases[0] if len(phases) == 1 else f"{', '.join(phases[:-1])} and {phases[-1]}"


def clock_keys(topology):
    """Keys of a sizing's clock: the period, each phase in ns and the edge in ps."""
    return ("period_ns", *(f"{phase}_ns" for phase in topology.PHASES), "edge_ps")


def high_phases(topology, clock):
    """The phases during which one of the topology's clocks is high."""
    for name, phases in topology.CLOCKS:
        if name == clock:
            return phases
    raise ValueError(f"{topology.NAME} has no clock named {clock}")


def on_time_ns(topology, clock):
    """How long CLK is high in one cycle of a sizing's clock (ns)."""
    return sum(clock[f"{phase}_ns"] for phase in high_phases(topology, "CLK"))


def window_ns(topology, clock):
    """From CLK rising to the end of the valid window (ns)."""
    return sum(clock[f"{phase}_ns"] for phase in topology.VALID_WINDOW)
