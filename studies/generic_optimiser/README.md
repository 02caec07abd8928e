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
and takes about 9 minutes on four cores. The netlists and runs go to
`build/generic_optimiser`, which is cleared at the start, and every candidate's figures,
the best sizing and the check go to `build/generic_optimiser/results.json`.

## Results

From `.venv/bin/python studies/generic_optimiser/optimise.py`, started on Fri Dec 25 21:19:42 UTC 2026 (`date`) with scipy
1.17.1 and ngspice-45. The best candidate (number 38) came from the second generation
after the first, and no later generation improved on it.

| gate | nMOS W / L (um), fingers | pMOS W / L (um), fingers |
|---|---|---|
| I0, I1 | 3.09 / 0.44, 2 | 0.54 / 0.15, 1 |
| I2, I3 | 1.005 / 0.15, 1 | 1.23 / 0.15, 1 |
| I4, I5 | 0.965 / 0.15, 1 | 0.965 / 0.15, 1 |
| I6, I7 | 0.83 / 0.15, 1 | 0.475 / 0.15, 1 |

The clock is split into 351 ps evaluate, 50 ps overlap, 668 ps hold and 931 ps reset.

| row | limit | search at tt | check, worst | corners missed |
|---|---|---|---|---|
| delay, with layout | 600 ps | 506 ps | 781 ps at fs_m40_1v98 | all four ss, fs_m40_1v62, fs_m40_1v98, fs_125_1v98 |
| decision, with layout | 1000 ps | 548 ps | no held decision at ss_m40_1v62 | ss_m40_1v62, ss_125_1v62, sf_m40_1v62, sf_125_1v62 |
| reset level | min 99 % | 99.5 % | 92.6 % at sf_m40_1v62 | tt_m40_1v62, ss_m40_1v62, ss_125_1v62, sf_m40_1v62, sf_125_1v62 |
| offset sigma | 6 mV | 5.0 mV (estimate) | 6.8 mV | tt_27_1v80 |
| offset 3-sigma bound | 18 mV | 15.1 mV (estimate) | 20.5 mV | tt_27_1v80 |
| area | 300 um2 | 162 um2 | 162 um2 | none |
| energy (stretch) | 300 fJ | 284 fJ | 408 fJ at ff_125_1v98 | not judged |

| step | ngspice runs | failed |
|---|---|---|
| search at tt_27_1v80, 150 candidates | 300 | 40 |
| check at the 21 locked corners | 42 | 0 |
| mismatch samples at tt_27_1v80 | 40 | 0 |
| total | 382 | 40 |

The search did its job at tt, where 30 of the 150 candidates met every row with the margin,
and the best of them is small (162 um2) and cheap (284 fJ). The check shows what tt alone
could not see. At 1.62 V in the ss and sf corners the outputs are left short of 99 % of VDD
when the reset ends, and the same four corners give no held decision within the period.
The delay misses at every ss corner and at three of the four fs corners. Note that the
reset level at tt was 99.5 %, so the reset row had almost nothing in hand, because it
carries no margin. The offset misses too, because the estimate counts the input pair only.
The other devices add about as much again in squares (the root of 6.8^2 - 5.0^2 is 4.6 mV),
and the study "Offset budget" found the pMOS of I2 and I3 the largest of them in the hand
sizing. So the baseline spends 382 runs on a sizing that misses five of the six binding
rows. Of the 40 failed runs, 26 were transient runs and 14 were decision runs of the same
candidates. In 14 candidates the kit's models stopped at their parameter check (a negative
Dsub, Pclm or u0 in the bin of the input nMOS), and in the other 12 no output crossed
VDD/2 within the bench's window at tt. `lapse size` was not run for this study, so its run count and figures
are not in these tables.
