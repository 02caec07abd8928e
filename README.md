# LAPSE

LAPSE (Latch And Pair Sizing Engine) sizes clocked comparators on SKY130 and carries
them through schematic, layout and sign-off. The first block is the eight-NAND2 dynamic
comparator of the ultra-low-voltage comparator paper (Section II of "An ultra-low
voltage, ultra-low power fully synthesizable comparator built from NAND-2 gates only"),
used as the read-out of a 16-row charge-domain compute-in-memory column. Its design is
described in `doc/nand2_comparator.rst`.

## Getting started

Two commands do all the set-up on a fresh machine:

```
make          # virtual environment, schematics, xschem netlist, Magic layout and GDS
make test     # the tests
```

`make signoff` then runs the project's sign-off, `signoff run
signoff/nand2_comparator.toml`. CI (`.ci/run`) does all three and prints the open items.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with the packages pinned in `requirements.txt` | sizing checks, schematic generation, tests |
| xschem | SPICE netlist from the generated schematics |
| Magic with the sky130A tech files | layout from the kit's device generators |
| ngspice | testbenches |
| `signoff` | the project's sign-off: DRC (Magic and the kit's KLayout deck), LVS (netgen), extraction and the specification rows on the extracted netlist |

`signoff` is installed on the machine and is not part of this repository. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, the one list of what is not met or not built
yet, which CI prints on every run.

## Repository

| path | contents |
|---|---|
| `lapse/` | the Python package (sizing checks, kit constants, topology, schematic generator) |
| `templates/` | Jinja2 templates of the xschem schematics and symbols |
| `designs/nand2_comparator/` | `sizing.json` and the generated schematics, symbols and netlist |
| `layout/` | the Magic Tcl layout generator |
| `benches/` | ngspice testbenches that sign-off runs |
| `signoff/` | sign-off configuration, the specification's limits, `pending` |
| `doc/` | design notes |
| `tests/` | pytest; `cases/` holds inputs written here |

## Testbenches

| bench | purpose | notes |
|---|---|---|
| `benches/transient.spice` | `delay_ps` and `energy_fJ` | one run per corner |
