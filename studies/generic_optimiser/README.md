# Generic optimiser baseline

How far does a designer get on the eight-NAND2 comparator without LAPSE's equation
model? The usual answer is a generic optimiser driving the simulator at the typical
corner, followed by a corner check. This study is that baseline, so that LAPSE's
refinement can be compared with it at a known number of ngspice runs.

`optimise.py` runs scipy's differential evolution (best1bin, seed 1) over the ten
variables and ranges that LAPSE solves for, on a log scale and snapped to the kit grid.
A Latin hypercube of 15 candidates and 9 generations of 15 make 150 candidates, each with
two ngspice runs at tt_27_1v80 (the transient and decision benches), and each generation
runs as one batch, four runs at a time. The cost is the one LAPSE minimises, energy over
300 fJ plus area over 300 um2, with the energy taken at tt. Every binding row missed at tt
(with the spec's 10 % margin) adds 1 plus ten times the miss as a fraction of its bound (capped at ten), and a failed
run costs 1000.

| row at tt | judged on | bound |
|---|---|---|
| delay | transient bench times the layout factor at tt (1.4608) | 540 ps |
| decision | decision bench times the layout factor at tt (1.4336) | 900 ps |
| offset sigma | input pair alone, sqrt(2) times the kit's threshold sigma of the I0 nMOS | 5.4 mV |
| area | outline of the one-row block | 270 um2 |
| reset level | decision bench | 99 % of VDD |

The best candidate is then checked against the limits themselves at all 21 locked corners
with both benches, each delay and decision times that corner's layout factor, and with 40
mismatch samples of the offset bench at tt on LAPSE's seeds.

## Running

```
make -C studies/generic_optimiser
```

This runs `.venv/bin/python studies/generic_optimiser/optimise.py` from the project root
and takes about 9 minutes on four cores when no run hangs. The netlists and runs go to
`build/generic_optimiser`, which is cleared at the start, and every candidate's figures,
the best sizing and the check go to `build/generic_optimiser/results.json`.

## Results

From `.venv/bin/python studies/generic_optimiser/optimise.py`, started on Fri Dec 25
22:33:55 UTC 2026 with scipy 1.17.1 and ngspice-45, on the ranges of
`lapse.sizing.VARIABLES` at commit db55ec9 (the ranges `lapse size` uses). The best
candidate (number 117) came from the seventh generation after the first, and no later
generation improved on it.

| gate | nMOS W / L (um), fingers | pMOS W / L (um), fingers |
|---|---|---|
| I0, I1 | 2.92 / 0.465, 2 | 0.82 / 0.15, 1 |
| I2, I3 | 0.745 / 0.15, 1 | 0.97 / 0.15, 1 |
| I4, I5 | 0.635 / 0.15, 1 | 0.635 / 0.15, 1 |
| I6, I7 | 1.76 / 0.15, 1 | 1.075 / 0.15, 1 |

The clock is split into 393 ps evaluate, 50 ps overlap, 651 ps hold and 906 ps reset.

| row | limit | search at tt | check, worst | corners missed |
|---|---|---|---|---|
| delay, with layout | 600 ps | 488 ps | no decision at fs_m40_1v98 | tt_125_1v98, ss_m40_1v62, ss_m40_1v98, ss_125_1v98, fs_m40_1v62, fs_m40_1v98, fs_125_1v98 |
| decision, with layout | 1000 ps | 595 ps | 3229 ps at fs_m40_1v98 | fs_m40_1v98, fs_125_1v98 |
| reset level | min 99 % | 100.0 % | 99.8 % at ss_m40_1v62 | none |
| offset sigma | 6 mV | 5.0 mV (estimate) | 6.00 mV | none, by 0.0003 mV |
| offset 3-sigma bound | 18 mV | 15.1 mV (estimate) | 18.21 mV | tt_27_1v80 |
| area | 300 um2 | 165 um2 | 165 um2 | none |
| energy (stretch) | 300 fJ | 294 fJ | 424 fJ at ff_125_1v98 | not judged |

| step | ngspice runs | failed |
|---|---|---|
| search at tt_27_1v80, 150 candidates | 300 | 18 |
| check at the 21 locked corners | 42 | 0 |
| mismatch samples at tt_27_1v80 | 40 | 0 |
| total | 382 | 18 |

The search did its job at tt, where 32 of the 150 candidates met every row with the
margin, and the best of them is small (165 um2) and cheap (294 fJ). The check shows what
tt alone could not see. The delay misses at seven corners, and at fs, -40 C, 1.98 V no
output fell at all. The offset estimate counts the input pair only, and the 40 samples
put the sigma at the limit and the 3-sigma bound past it. So the baseline spends 382 runs
on a sizing that misses three of the six binding rows. Of the 18 failed runs, 16 stopped
at the kit's parameter check of the input nMOS (a negative Dsub, Pclm or u0 in its bin),
and the two runs of candidate 141 (input nMOS 4.155 / 0.56 um in three fingers, whose bin
gives a Pdibl1 of -0.34) had not finished after 14 minutes and were ended by their
process ids, which the search counts as failed.

An earlier run of the same script on the wider ranges that `lapse size` first had (I2's
pMOS up to 8 um, the I0 pMOS up to 4 um, the phases from 0.2 to 1 ns) also spent 382 runs,
and its best candidate missed delay at seven corners, decision at four, reset at five and
both offset rows (6.8 and 20.5 mV).
