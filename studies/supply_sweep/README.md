# Supply sweep of the extracted comparator

The paper's Table I gives the comparator's delay at 0.6, 0.9 and 1.2 V (0.61, 0.290 and
0.201 ns), clocked at 10 Hz with Vcm = VDD/2 and a 10 mV input. We run the same sweep on
the extracted netlist of our layout, at tt and 27 C, at 0.6, 0.9, 1.2 and 1.8 V, with
Vcm = VDD/2, 10 mV of differential input in both signs and 10 fF on each output. A 10 Hz
clock would take seconds of simulated time, so each supply gets a clock of its own that
is slow only against its own delay.

## Design of the study

Each supply is run twice.

1. **Search.** Every phase is 10 ns long, with the sized 50 ps overlap. If either sign
   does not decide, every phase is made ten times longer and the run is repeated, four
   tries in all (10 ns, 100 ns, 1 us and 10 us). A supply that has not decided after the
   fourth try is written as "no decision".
2. **Measure.** Evaluate, hold and reset are each three times the delay of the search,
   rounded up to the picosecond. The overlap keeps the share of the evaluate phase that
   it has in the sized clock (50 of 376 ps), and is never under 50 ps. It therefore grows
   with the delay, so that the ring I2 to I5 is given time to close at a low supply as
   well. This run measures the delay and the energy and is judged.

Both runs use the same deck, written by `sweep.py`. It clocks a throwaway decision of the
negative sign and then one decision of each sign, and the input changes three quarters
of a reset phase before CLK rises, as in `benches/nand2_comparator/transient.spice`. The delay and the
energy are measured as that bench measures them. The delay runs from CLK rising through
VDD/2 to the falling output crossing VDD/2. The energy per decision is VDD times the
charge drawn from VDD and pushed into CLK and CLKN over one period. Both are the worse of
the two signs. The time step is capped at 1/1000 of a phase in the search and 1/200 of
the evaluate phase in the measurement, which is 5.15 ps at 1.8 V against the bench's 5 ps.

`judge.py` reads the printed figures of each run and passes a supply when every line of
this table holds for both signs:

| check | holds when |
|---|---|
| decides | the right output is below VDD/2 at the end of evaluate, and the other output has stayed above VDD/2 |
| holds | from the end of evaluate until CLKN falls, the right output stays below VDD/2 and the other stays above it |
| resets | both outputs are at least 99% of VDD when CLK starts to rise again |
| clock | evaluate, hold and reset are each at least three delays of the search |

The sweep passes when every supply passes and the delay falls at each step up in supply,
compared between the supplies that decide. A log with a figure missing, printed twice or
not a number, or a search that stops before its fourth try without a decision, is an
error and gives no table.

We run ngspice directly on the decks that `sweep.py` writes, and not `signoff sim`,
because the clock of the second run follows from the first, which takes a few lines in
the script but a configuration file written between the runs for `signoff sim`. The
script also keeps to two ngspice runs at a time (`JOBS`), where `signoff sim` runs its
corners on all the machine's cores.

## Running it

    make -C studies/supply_sweep         # extraction if the GDS is newer, sweep, table
    make -C studies/supply_sweep check   # the deck at 1.8 V against sign-off's transient bench

The first target needs `build/layout/nand2_comparator.gds`, so run `make` first. It
extracts the layout with `signoff extract signoff/nand2_comparator.toml nand2_comparator`
when the GDS is newer than `build/extracted/nand2_comparator.spice`, runs every supply
and writes the table to `build/studies/supply_sweep/results.md`, with each run's deck and
log in a folder of its own (`0v60/search_1`, `0v60/measure` and so on). A failing sweep
is a result, so the target still succeeds and the verdict is the table's last line.

`make check` runs `test_delay_at_the_sized_clock_matches_signoff` in
`tests/test_supply_sweep.py`. It runs the study's deck at 1.8 V at the clock of
`designs/nand2_comparator/sizing.json` and `signoff sim signoff/nand2_comparator.toml
transient --corner tt_27_1v80`, both on the extracted netlist, and holds the two delays
within 1%. The test extracts the built layout itself when `build/extracted` is missing or
older than the GDS, so it also runs in `make test` after `make`, and fails where there is
no built layout.

## Results

From `make -C studies/supply_sweep` on 2026-12-26, on the layout of LAPSE's sizing with
the input gates of I0 and I1 sized apart (the sizing committed with that change: clock
nMOS 1.76 / 0.15 um, input nMOS 3.24 / 0.595 um, clock pMOS 1.155 / 0.15 um, input pMOS
0.54 / 2.46 um). The 13 ngspice runs ran two at a time.

| VDD (V) | evaluate | overlap | hold | reset | delay | energy (fJ) | result | paper delay (ns) | paper PDP (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 12.2 us | 1.62 us | 12.2 us | 12.2 us | 4.05 us | 52.9 | pass | 0.61 | 0.567 |
| 0.9 | 418 ns | 55.6 ns | 418 ns | 418 ns | 140 ns | 120.1 | pass | 0.29 | 2.71 |
| 1.2 | 18.8 ns | 2.5 ns | 18.8 ns | 18.8 ns | 6.25 ns | 205.9 | pass | 0.201 | 8.01 |
| 1.8 | 938 ps | 125 ps | 938 ps | 938 ps | 312 ps | 518.7 | pass | not in Table I | not in Table I |

Sweep PASS: every point decides, holds and resets, and the delay falls as the supply rises.

The paper's figures are printed beside ours and are never used as limits. Its PDP is
the power at 10 Hz times the delay (0.931 uW times 0.61 ns at 0.6 V), not an energy per
decision, so the last two columns do not compare one to one.

Every supply now decides. The 0.54 / 2.46 um input pMOS no longer holds A up against the
stack at 0.6 V, where the old 0.955 / 0.15 um one did, so A falls at last, but with every
device in weak inversion at Vcm = 0.3 V it takes 4.05 us. Our delays stay far above the
paper's (140 ns against 0.29 ns at 0.9 V), because the sizing is made for Vcm = 0.9 V at
1.8 V, and at Vcm = VDD/2 the input devices sit below their threshold.

The first run of this sweep failed the 0.6 V point on its own clock check. ngspice
prints the phases in six digits, so a 12.17052 us phase read as 12.1705 us, 2 ps under
three of the search's delays. The judge now allows that printing error (five parts in a
million), and `tests/test_supply_sweep.py` holds the case.

### Before the input gates were sized apart

From the same command at commit 0c9bae8 (I0 and I1 at 5.18 / 0.43 um nMOS and
0.955 / 0.15 um pMOS, both devices of each kind at one size): 0.9, 1.2 and 1.8 V passed
with 194 ns, 7.68 ns and 343 ps, and 0.6 V never decided. While CLK was high, the input
pMOS of I0 had its gate at 0.3 V and stayed on, and the nMOS stack below A was not the
stronger side, so A settled where the two currents balance, at 0.55 V at the end of the
10 us evaluate phase. A scratch DC run (not kept) with A held at VDD/2 and I0's sizes
gave 2.04 nA through that pMOS against 1.01 nA through the stack at 0.6 V.

The energy per decision grows with the evaluate phase, because I0 and I1 drew current
from VDD to ground for as long as CLK was high: at 1.8 V 566 fJ at the sized clock
(376 ps of evaluate), 654 fJ at 1.03 ns in the sweep and 1252 fJ at the 10 ns phases of
the search. With the weak input pMOS it is 518.7 fJ at 938 ps.
