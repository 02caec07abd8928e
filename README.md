# LAPSE

LAPSE (Latch And Pair Sizing Engine) sizes clocked comparators on SKY130 and carries
them through schematic, layout and sign-off. The first block is the eight-NAND2 dynamic
comparator of the ultra-low-voltage comparator paper (Section II of "An ultra-low
voltage, ultra-low power fully synthesizable comparator built from NAND-2 gates only"),
used as the read-out of a 16-row charge-domain compute-in-memory column. Its design is
described in `doc/nand2_comparator.rst`, and the column, the second cell of the sign-off,
in `doc/cim_column.rst`. The second block is the conventional double-tail comparator
(Section II.B of the conference paper on the analysis and design of dynamic
comparators), sized by LAPSE and signed off on its schematic, since it has no layout yet
(`doc/double_tail.rst`).

## Getting started

Two commands do all the set-up on a fresh machine:

```
make          # virtual environment, lapse size of both comparators, schematics, xschem netlists, Magic layouts and GDS
make test     # the tests
```

`make` starts with `lapse size specs/nand2_comparator.yaml`, which sizes the comparator on
the equation model, refines the sizing with batches of ngspice runs and writes
`designs/nand2_comparator/sizing.json`, the schematics, symbols and the six sign-off
benches in `benches/nand2_comparator/`, with its report in `build/size/report.md`
(`doc/sizing.rst`). It took 14 minutes on 8 cores on 2026-12-27. The column's schematic and
layout come from its hand-written `designs/cim_column/column.json`. `make` then runs
`lapse size specs/double_tail.yaml`, about two minutes on 8 cores, which starts from the
hand sizing in `designs/double_tail/start.yaml` and writes `designs/double_tail/` and
`benches/double_tail/` (its report in `build/size/double_tail/report.md`), and xschem
writes the double-tail's netlist to `designs/double_tail/double_tail.spice`. `lapse start
SPEC --out FILE` writes a topology's hand sizing as a sizing file, with its benches in a
`benches` folder beside it.

`make signoff` then runs the project's sign-off, `signoff run
signoff/nand2_comparator.toml` and `signoff run signoff/double_tail.toml`, the second on
the double-tail's schematic alone, since it has no layout yet. CI (`.ci/run`) does all
of it and prints the open items.

The equation model (`doc/model.rst`) and the sizing (`doc/sizing.rst`) have commands of
their own:

```
make size           # lapse size alone: sizing.json, schematics, symbols and benches
make model          # every row predicted at every locked corner, beside the last sign-off figure
make prediction     # both models against ngspice on their schematics (part of make test)
make model-double-tail  # the double-tail's rows predicted at every locked corner
make layout-factor  # extracted over schematic figures, from the last sign-off run of the committed sizing
make characterise   # the device constants from single-device ngspice runs, about 2 minutes
```

The sizing solve is chaotic in the last bits of numpy's vector kernels, and numpy picks
those kernels by the host's CPU: on 2026-12-26 the first model solve of `lapse size` came
out at three different sizings with numpy's AVX-512, AVX2 and SSE4.2 kernels on one
AVX-512 host, and only the AVX2 kernels gave the committed one. `lapse` therefore sets
`NPY_DISABLE_CPU_FEATURES` to leave out the AVX-512 kernels before numpy is loaded, unless
the caller has set it, so that an AVX2 host and an AVX-512 host write the same committed
sizing. The same holds for the kernels of numpy's OpenBLAS, which on an AMD EPYC host with
AVX-512 picked its SkylakeX kernels and sized differently, so `lapse` sets
`OPENBLAS_CORETYPE` to Haswell as well. A host without AVX2 would size differently, and
CI's check that `lapse size` rewrites the committed files unchanged would fail there.

`make layout-factor` rewrites `designs/nand2_comparator/layout_factor.json`, which
`lapse size` reads, so the next `make` may size differently. The committed file comes
from the sign-off run of the hand sizing.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with the packages pinned in `requirements.txt` (numpy, scipy, sympy, spicelib, tqdm, PyYAML, Jinja2, pytest) | specification reader, equation model, sizing and its refinement over batches of ngspice runs, schematic and bench generation, tests |
| xschem | SPICE netlist from the generated schematics |
| Magic with the sky130A tech files | layout from the kit's device generators |
| ngspice | testbenches and studies |
| `signoff` | the project's sign-off: DRC (Magic and the kit's KLayout deck), LVS (netgen), extraction and the specification rows on the extracted netlist |

`signoff` is installed on the machine and is not part of this repository. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, the one list of what is not met or not built
yet, which CI prints on every run.

## Repository

| path | contents |
|---|---|
| `lapse/` | the Python package: specification reader, sizing checks, kit grid and constants, device characterisation, equation model, sizing on the model, refinement on ngspice, schematic and bench generators, the `lapse` command |
| `lapse/topologies/` | one module for each comparator topology: its devices and pairs, sizing variables and their ranges, Pelgrom-scaled devices, clocks and phases, reset level, deciding edge, valid window, bench folder and whether a layout exists |
| `specs/` | the YAML specification of each block |
| `templates/` | Jinja2 templates of the xschem schematics, symbols and sign-off benches |
| `designs/nand2_comparator/` | `sizing.json` and the schematics and symbols that `lapse size` writes, the netlist, and the measured terms that the sizing reads (`measured.json`, `layout_factor.json`) |
| `designs/cim_column/` | the read-out column's hand-written `column.json`, and the schematic, symbol and netlist written from it |
| `designs/double_tail/` | the double-tail's hand sizing `start.yaml`, the `sizing.json` and schematic and symbol that `lapse size` writes, the netlist, and the measured latch residual (`measured.json`) |
| `layout/` | the Magic Tcl layout generators of the comparator and the column |
| `benches/NAME/` | the ngspice testbenches of each block, which sign-off runs; in `benches/nand2_comparator/` all but `slope.spice` are written by `lapse size` from `templates/benches/` at the sized clock |
| `signoff/` | sign-off configuration, the specification's limits, `pending` |
| `doc/` | design notes, the equation model |
| `studies/` | runs outside sign-off behind choices of the design, each with its Makefile and results |
| `tests/` | pytest; `cases/` holds inputs written here, `faults/` the patches of planted faults |

## Testbenches

| bench | prints | what it runs |
|---|---|---|
| `benches/nand2_comparator/transient.spice` | `delay_ps`, `energy_fJ` | one decision of each sign at 10 mV from a known reset; the delay is the worse of the two, from CLK rising through VDD/2 to the falling output crossing VDD/2, and the energy is VDD times the charge drawn from VDD and through CLK and CLKN over one decision, the worse sign |
| `benches/nand2_comparator/decision.spice` | `resolve_ps`, `reset_level_pct`, or `offset_nominal_mV`, `offset_1v1_mV` and `resolve_vcm_ps` | at the given Vcm (0.9 V for the decision row), on the two columns, the offset by bisection (plus and minus 400 mV, 13 one-decision steps), then eight clocked cycles ++--+--+ at 1 mV beyond it; the worst time from CLK rising until the outputs are on the right sides of VDD/2 and stay there until CLKN falls, the full 2000 ps for a wrong, undecided or lost cycle; and the lowest output when CLK starts to rise. Each input is set through its column's reset voltage, and the switches open 200 ps before CLK rises and close when CLKN falls. Given no Vcm, as for the offset_nominal and vcm_range rows, on ideal sources: the offset by the same bisection at 0.9, 0.7 and 1.1 V, printed as `offset_nominal_mV`, `offset_0v7_mV` and `offset_1v1_mV` (none where no offset is found, which is the case at 0.7 V), then the eight cycles at 0.7 V and at 1.1 V, the worse of the two; once 0.7 V scores the full period, the cycles at 1.1 V are not run, since they cannot change the figure |
| `benches/nand2_comparator/offset.spice` | `offset_mV` | the offset of one mismatch sample by the same bisection on the two columns; an offset outside plus and minus 400 mV is an error. A step ends as soon as one output is within 5% of VDD of its rail, and only steps near the trip point run on to the sample before CLKN falls |
| `benches/nand2_comparator/kickback.spice` | `kickback_mV`, `step_pct` | two decisions at 10 mV, one of each sign, on the two columns; the largest excursion of the compute column from its level 150 ps after its switch opens until CLKN falls. Then the compute column's rows switch one at a time, and each row's step of the column as a percentage of VDD |
| `benches/nand2_comparator/memory.spice` | `memory_mV` | offsets bisected right after a decision of each sign, and their difference |
| `benches/nand2_comparator/held.spice` | `held_lost` | six decisions on inputs 0.45 and 0.9 V apart, both signs; a cycle is lost unless the outputs are within 10% of the rails just before CLKN falls |
| `benches/nand2_comparator/slope.spice` | `delay_*_ps`, `decision_*_ps` | one decision at each of 1, 10 and 100 mV, each after one of the other sign; the delay as in the transient bench, and the decision time until OUTM - OUTP reaches VDD/2. Not a sign-off bench: `tests/test_prediction.py` runs it on the schematic to hold the equation model against ngspice |

The double-tail's benches in `benches/double_tail/` come from the same templates, written
by `lapse size` at its clock: transient, decision, offset, memory and kickback, with no
held bench because it has no hold phase. Its outputs reset low and decide with a rising
output, so each bench reads the rising edge where the NAND2 comparator's reads the
falling one, and the valid window ends when CLK falls. The decision row's "held until the
hold phase ends" is therefore held until CLK falls, which at 500 MHz and 50% duty is the
row's 1000 ps itself. `tests/test_double_tail_benches.py` runs each on a behavioural
stand-in (`tests/cases/fake_double_tail.spice`).

Sign-off runs each bench on the extracted netlists: the offset bench on 40 mismatch
samples at tt for the locked rows and on 200 samples at ff, 125 C, 1.62 V for the
project's own row `offset_sigma_hot`, the memory bench at tt and at ss, 1.62 V, -40 and 125 C, and the others
at the 21 locked corners. The decision, offset and kickback benches read the comparator
through the two columns (compute column on VINP, reference column on VINM); the
transient, held and memory benches drive it from ideal sources.
`tests/test_bench_measurements.py` runs the decision, offset and memory benches on
behavioural stand-ins (`tests/cases/fake_comparator.spice`, `tests/cases/fake_column.spice`)
whose figures follow in closed form from their RC, `tests/test_kickback_bench.py` holds the
kickback bench to a known charge and a known capacitor ratio on the same stand-ins, and
`tests/test_second_measurements.py` compares one offset with a slow ramp and one
decision time with its waveform. `tests/test_readout.py` compares the offset on the
columns with the offset on ideal sources and shows the column_step row missing on a
column with one capacitor left out. `tests/test_layout_offset.py` bisects the nominal
offset on Magic's own RC extraction of the layout at tt and at ff, 125 C, 1.62 V, and holds
it to the offset_nominal row's 0.5 mV. It stands in for that row, which sign-off's
extracted netlist misses for a reason of its own (`signoff/pending`,
`studies/layout_offset`). `tests/test_prediction.py` also holds the model's clock charges
against the transient bench's charge into CLK and CLKN, and its discharge of A at Vcm
0.7 V against `tests/cases/low_common_mode.spice`. `tests/test_supply_sweep.py` runs the
supply sweep's judge on written log excerpts, and its deck at 1.8 V against sign-off's
transient bench on the extracted netlist, which it extracts when the built layout is
newer.

## Studies

Runs outside sign-off that back a choice in the design note, each with a Makefile and a
README that gives its results and the command that made them.

| study | question |
|---|---|
| `studies/printed_netlist` | what the paper's printed I3 wiring and the other order of the output latch would cost in offset and delay |
| `studies/held_overlap` | how much of the 50 ps clock overlap the hold ring needs after a large input |
| `studies/corner_sections` | which device each process section of the kit makes fast or slow, and the current of the input stack at its old and new size |
| `studies/offset_budget` | how much offset each device's threshold mismatch gives at the input |
| `studies/generic_optimiser` | what scipy's differential evolution on ngspice at tt reaches with a fixed budget of runs, checked at every locked corner |
| `studies/crossings` | whether the read-out holds with fast devices and high passives, and slow devices and low passives |
| `studies/layout_offset` | where the systematic offset of the extracted comparator comes from, one piece of the netlist made symmetric at a time |
| `studies/supply_sweep` | the paper's supply sweep of Table I on the extracted comparator: delay and energy at 0.6, 0.9, 1.2 and 1.8 V, Vcm = VDD/2, each supply clocked for its own delay |

## Faults

| fault | planted by | must fail |
|---|---|---|
| `short_ab` | `tests/faults/short_ab.patch`, one metal2 track joining A and B in the layout | `lvs` |
| `i0_halved` | `tests/faults/i0_halved.patch`, I0's input nMOS at half width in the layout only | `spec:offset_3sigma` |
| `clk_swap_i4` | `tests/faults/clk_swap_i4.patch`, CLK in place of CLKN at I4 in the topology and the layout | `spec:held_large` |
| `tlatch_log` | `tests/faults/drop_tlatch_log.patch`, the log term of tlatch dropped from `lapse/model.py`, which the double-tail's model shares | `make prediction`, which must print "outside 30% of ngspice on the NAND2 comparator" |
| `tlatch_log_double_tail` | the same patch | `make prediction`, which must print "outside 30% of ngspice on the double-tail" |
| `mr2_on_fn` (`signoff/double_tail.toml`) | `tests/faults/mr2_on_fn.patch`, MR2's gate on fn in place of fp in the double-tail's topology | `spec:delay/schematic` |

## CI time

Holding the offset at the hot corners made CI longer. `lapse size` of the NAND2
comparator draws 40 mismatch samples at each of three corners and solves a harder problem:
it took 14 minutes on 8 cores on 2026-12-27 (222 ngspice runs, 883 model evaluations),
against about 5 before. The sign-off run adds 200 offset samples at ff, 125 C, 1.62 V:
the run of 2026-12-27 on 8 cores, which also held tt_125_1v62 with 200 more, took 1000 s
of wall time and 5383 s of CPU. Every bench now solves with KLU, and each offset step
ends once an output reaches its rail (see Testbenches). The whole `.ci/run` was not timed
on two cores after this change. From the CPU of its parts it would take well over the
60 minutes there, so CI needs a machine of about 8 cores. The figures below are from
before it.

With the double-tail, `.ci/run` runs `lapse size` for both comparators, `make test` and
`signoff run` on both configurations. On a clean clone of commit dff9454 with an empty
HOME on two cores (`taskset -c 4,5 bash .ci/run`, `/usr/bin/time`, 2026-12-26), while two
other two-core CI runs used four of the other cores, it took 2526 s (42.1 minutes) of
wall time and 4297 s of CPU, a wall-to-CPU ratio of 1.18 on two cores, and ended in
SIGNOFF OPEN on both configurations with only pending rows open. The NAND2 comparator's
sign-off run took 1582 s (spec 1046 s, faults 536 s), the double-tail's 128 s (spec 122 s
on the schematic, its fault 6 s), and `make test` 293 s; the two `lapse size` runs, the
layouts and the netlists took the rest. The same run of commit 2023a21, before the
double-tail's `lapse size` and its last tests, took 2261 s. No bench had to be made
cheaper to stay inside the 50-minute target: the double-tail's benches run on its
schematic, which is a tenth of the NAND2 comparator's extracted sign-off. Once the
double-tail has a layout its sign-off will grow toward the NAND2 comparator's, and the
budget must be taken again.

The figures below are from before the double-tail.

`.ci/run` on a clean clone builds everything, which starts with `lapse size`, runs
`make test` and the whole `signoff run signoff/nand2_comparator.toml`. Since the read-out
column joined the sign-off, the sign-off run alone was timed on two cores on 2026-12-26,
at commit 675e933 (`taskset -c 0,1`, wall and CPU from `/usr/bin/time`, the wall seconds
of each check from `build/signoff/nand2_comparator/report.json`). It ended in SIGNOFF
PASS.

| check | wall on 2 cores (s) |
|---|---|
| drc | 4.2 |
| lvs | 1.8 |
| pex | 2.2 |
| spec (transient, decision, offset, held, memory and kickback benches, extracted) | 922.6 |
| faults (`short_ab`, `clk_swap_i4`, `tlatch_log`, `i0_halved`) | 594.9 |
| lock, rebuilt, lef, goals | 0.1 |
| whole sign-off run, wall clock | 1518 |
| whole sign-off run, CPU (user and system) | 2596 |

report.json gives no CPU time for each check, so the checks were run again alone on two
cores each the same day (`signoff run ... --only spec`, and `--only
drc,lvs,pex,rebuilt,lock`), and the faults are the rest of the whole run:

| check | CPU on 2 cores (s) |
|---|---|
| spec, run alone | 1820 |
| drc, lvs, pex, rebuilt and lock, run alone | 7 |
| faults, the whole run's 2596 s less the two above | about 770 |

The whole `.ci/run` then ran on a clean clone of commit ed3a4e3 with an empty HOME on
two cores (`taskset -c 0,1 bash .ci/run`, `/usr/bin/time`), while the runs of the table
above used four of the other cores for its first half. It took 2060 s (34.3 minutes) of
wall time and 3380 s of CPU, of which the sign-off run took 1520 s and `make test` 225 s,
and ended in SIGNOFF PASS, inside the 60 minutes allowed and the 50-minute target.

The offset_nominal row (2026-12-26) adds two bisections of 13 one-decision steps to the
run that the decision bench makes for the vcm_range row at each corner (0.9 and 1.1 V),
and `tests/test_layout_offset.py` adds one `signoff sim` of two runs. The whole
`.ci/run` on a clean clone of commit d162ec4 took 814 s of wall time and 3253 s of CPU
on eight cores, of which the sign-off run took 484 s and 2557 s, and ended in SIGNOFF
OPEN on the pending offset_nominal row. It was not timed on two cores. At the ratio of
wall time to half the CPU time of the two-core run of ed3a4e3 (2060 s against 3380 s, 1.22)
the whole `.ci/run` would take about 1980 s (33 minutes) on two cores. The clean-clone
run of 6f9c54a, before the row, took 3835 s of CPU on the eight cores of another machine,
so CPU seconds of different machines do not compare one to one, and a slower two-core
machine takes longer in proportion.

The last runs before the column (2026-12-25) took 1884 to 1986 s of CPU for the sign-off
run and 2556 to 2703 s for the whole `.ci/run`, 715 s of wall time on eight cores.

Beside the budget of the plan (CPU time), one run alone on one core, extracted:

| item of the plan | budget (CPU) | one run on one core | runs |
|---|---|---|---|
| transient, 21 corners | 4 min | 5.8 s (2026-12-25) | 21 |
| decision, Vcm 0.9 V on the columns, 21 corners | 14 min with the next line | 26.0 s (27 to 29 s on ideal sources, 2026-12-25) | 21 |
| decision, vcm_range part on ideal sources | | about 5 s: Vcm 0.7 V scores the full period at its first step, so 1.1 V is not run (22 s for both before) | 21 |
| offset on the columns, 40 samples | 9 min | 15.6 s (13.5 s on ideal sources) | 40 |
| kickback with the column step, 21 corners | 4 min | 22.5 s | 21 |
| memory, 3 corners (not in the plan) | | 71 s (2026-12-25) | 3 |
| held, 21 corners (not in the plan) | | 9.7 s (2026-12-25) | 21 |
| fault: I0 halved reruns offset | 9 min | as offset | 40 |
| fault: CLK swap reruns held | 14 min | as held | 21 |
| fault: A-B short | under 1 min | LVS only | 0 |
| fault: dropped log, own test | 1 min | the prediction test, about 15 s wall and 30 s of CPU, on a clean and a patched copy | 2 |
| DRC, LVS and extraction of both cells | a few min | 8 s on 2 cores | |
| `lapse size` in `make` (not in the plan's table) | | the benches on the schematic, about 5 s a run on 8 cores, and operating points of single devices | 86 + 22 |

The column benches were timed at tt on one core (`taskset -c N signoff sim ... --corner
tt_27_1v80`) before they were committed. With the column extracted with resistance as
well, the same runs took 54 s (kickback), 74 s (decision at Vcm 0.9 V), 76 s (the
vcm_range part, the idle columns still in the deck) and 43 s (offset), which would have
taken the two-core sign-off well past the budget. The column is therefore extracted with
capacitance only (design note of the column, section "Extraction").

Sign-off runs the decision bench once for the decision row, with Vcm 0.9 V, and once for
the vcm_range and offset_nominal rows, with no common mode, because the rows name different
conditions. The bench therefore measures on the columns at the common mode it is given,
and on ideal sources at 0.9, 0.7 and 1.1 V only when it is given none, so that the two
runs share no work.

Four choices keep the benches cheap. They run at a 5 ps step: at 1 ps, which in ngspice
also caps the time step, the transient and held benches of the first sizing took 165 s
on 8 cores and 505 s on 2 (1154 and 991 s of CPU) against 43 and 120 s at 5 ps, and every
delay stayed within 0.5 ps and every energy within 0.4% (design note "Eight-NAND2
comparator", section "Sign-off figures"). The bisection steps start from the reset
operating point with CLK rising 100 ps in (300 ps on the columns, whose switches open
200 ps before it), instead of simulating a reset first, and each step of the offset
bench ends once an output has reached its rail. And every bench solves with KLU
(`.option klu`): one offset sample of the extracted comparator at ff, 125 C, 1.62 V took
14.5 s on one core with ngspice's own sparse solver, 10.0 s with KLU and 8.3 s with KLU
and the early end of each step, with the same 15 steps and the same offset (scratch runs
of 2026-12-27). signoff loads its models in about 0.5 s a run, not the 6.5 s of the
combined library.
