"""Process kits that LAPSE knows."""

from lapse.kit import sky130

KITS = {"sky130": sky130}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise ValueError(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})") from None
