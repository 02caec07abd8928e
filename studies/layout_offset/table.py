"""Nominal offsets of the study's variants as a Markdown table, from the runs' logs."""

import re
import sys
from pathlib import Path

FIGURES = ("offset_nominal_mV", "offset_1v1_mV")


def figures(log):
    if not log.is_file():
        raise SystemExit(f"table: {log} is missing")
    text = log.read_text()
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", text, flags=re.M)
        if len(values) != 1:
            raise SystemExit(f"table: {log} prints {name} {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: table.py OUT CORNERS VARIANTS... (CORNERS comma-separated)")
    out, corners, variants = Path(argv[1]), argv[2].split(","), argv[3:]
    head = "| variant |" + "".join(f" {corner} 0.9 V | {corner} 1.1 V |" for corner in corners)
    lines = [head, "|---|" + "---|---|" * len(corners)]
    for variant in variants:
        row = f"| {variant} |"
        for corner in corners:
            log = out / variant / "sim" / "spec" / "decision" / f"{corner}_cload_10f" / "run.log"
            found = figures(log)
            row += "".join(f" {found[name]:.2f} |" for name in FIGURES)
        lines.append(row)
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
