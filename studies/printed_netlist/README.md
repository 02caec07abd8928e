# Printed netlist study

The comparator is a race. In evaluation, I0 and I1 discharge A and B at rates set by
VINP and VINM, I2 and I3 turn the falling A and B into rising C and D, and the output
latch I6 and I7 lets whichever of C and D rises first pull its output low. Any difference
between the two halves of the race is an input offset.

The Verilog netlist printed in the paper ("An ultra-low voltage, ultra-low power fully
synthesizable comparator built from NAND-2 gates only", Fig. 6) wires I2 as NAND(A, E)
and I3 as NAND(F, B). With the first input on the top nMOS, A then drives the top
transistor of I2 while B drives the bottom transistor of I3. Our netlist puts A and B on
the top transistor of their gates. This study measures what the printed wiring would cost,
and also what it would cost to put C and D on the bottom nMOS of the output latch.

## Variants

| variant | I3 | I6, I7 |
|---|---|---|
| `as_built` | a=B b=F | a=C b=OUTM, a=D b=OUTP |
| `printed_i3` | a=F b=B | as built |
| `latch_bottom` | as built | a=OUTM b=C, a=OUTP b=D |

Pin `a` is the top nMOS (drain at the output) and pin `b` the bottom one (source at VSS).
The variant netlists are made from the committed comparator netlist by `sed`, and every
edit is checked, so a regenerated netlist that no longer matches stops the build.

## Method

Every step is one 2 ns clock period that starts in reset, with the same clock phases as
the transient testbench. The differential input is set with `alter` before each step, and
the decision is read from OUTP and OUTM 20 ps before CLKN starts to fall. All steps of
one variant and corner run in a single ngspice process.

The search first checks that +100 mV and -100 mV give a full decision of the right sign,
otherwise the run fails. It then halves the range 13 times, which leaves the trip point
known to within 12 µV. Close to the trip point the latch may not have resolved by the
sample, so the bisection follows whichever output is lower. A split of less than 1 mV
counts as balanced and ends the search at that input.

The offset is the differential input VINP - VINM at which the decision flips. A negative
offset means OUTP wins at zero input. The delay runs from CLK rising through VDD/2 to the
falling output crossing VDD/2, with 10 fF on each output and Vcm at 0.9 V in every corner.
"D after C" is the time between the two internal nodes rising through VDD/2, which shows
how far ahead one half of the race is.

## Results

Made by `make -C studies/printed_netlist -j3` (seven runs, about 35 s on three jobs) on
2026-12-25 with the committed sizing (input nMOS 8 / 0.5 um). The table is written to
`build/studies/printed_netlist/results.md`, next to the log of every run.

| variant | corner | offset (mV) | delay at +10 mV (ps) | delay at -10 mV (ps) | D after C at +10 mV (ps) | D after C at -10 mV (ps) |
|---|---|---|---|---|---|---|
| as_built | tt_27_1v80 | 0.00 | 227.0 | 227.0 | 7.1 | -7.1 |
| printed_i3 | tt_27_1v80 | -13.66 | 223.8 | 239.7 (OUTP falls) | 19.0 | 4.2 |
| latch_bottom | tt_27_1v80 | -0.01 | 232.2 | 232.2 | 7.3 | -7.3 |
| as_built | ss_m40_1v62 | 0.00 | 323.4 | 323.4 | 14.7 | -14.7 |
| as_built | ff_125_1v98 | -0.01 | 216.0 | 216.0 | 6.7 | -6.7 |
| printed_i3 | ss_m40_1v62 | -7.39 | 320.7 | 349.9 | 29.6 | -0.8 |
| printed_i3 | ff_125_1v98 | -18.35 | 213.2 | 223.7 (OUTP falls) | 22.1 | 7.6 |

The wiring was chosen with the first sizing (input nMOS 3 / 0.15 um, every other device
1 / 0.15 um except the 0.42 um pMOS of I0 and I1), where the same command at commit
a782352 gave the table below. The discussion refers to that run.

| variant | corner | offset (mV) | delay at +10 mV (ps) | delay at -10 mV (ps) | D after C at +10 mV (ps) | D after C at -10 mV (ps) |
|---|---|---|---|---|---|---|
| as_built | tt_27_1v80 | 0.00 | 228.0 | 228.0 | 6.2 | -6.2 |
| printed_i3 | tt_27_1v80 | -25.89 | 215.7 | 229.1 (OUTP falls) | 24.1 | 11.0 |
| latch_bottom | tt_27_1v80 | 0.00 | 238.1 | 238.1 | 6.2 | -6.2 |
| as_built | ss_m40_1v62 | 0.00 | 352.6 | 352.6 | 18.0 | -18.0 |
| as_built | ff_125_1v98 | 0.00 | 182.8 | 182.8 | 3.8 | -3.8 |
| printed_i3 | ss_m40_1v62 | -12.95 | 344.2 | 402.9 (OUTP falls) | 45.6 | 8.0 |
| printed_i3 | ff_125_1v98 | -33.46 | 172.0 | 179.7 (OUTP falls) | 17.6 | 9.5 |

A delay marked with an output is a wrong decision, timed on the output that fell.

## Discussion

The as-built netlist is symmetric, so its offset is zero by construction. Its first
bisection step lands on 0 V, where the latch balances exactly and the search stops.

With the printed wiring, the OUTM half of the race is slower. In reset F and B are both
high, so both nMOS of I3 are on and the node between them sits at ground. When B falls in
evaluation only the bottom transistor turns off. F is still high, so the top transistor
keeps that node tied to D, and the pMOS on B has to charge it along with D up to about a
threshold below VDD. In I2 the falling A turns off the top transistor and cuts C off from
the node below, so C charges only its own capacitance. The average of the two "D after C"
columns gives the skew that the wiring adds by itself, 17.6 ps at tt. The as-built rows
show that 10 mV of input moves C against D by 6.2 ps, so the added skew is worth roughly
28 mV, close to the -25.9 mV found by the search. At -10 mV the printed netlist still lets
OUTP fall, and at +10 mV it is faster than ours because the wiring adds to the input.

Across corners the skew that the wiring adds stays between 14 and 27 ps, but the offset in
mV follows the gain of the input stage. At ss -40 C and 1.62 V, Vcm is close to the
threshold of the input nMOS and 10 mV moves C against D by 18 ps, so the offset falls to
-13 mV. At ff 125 C and 1.98 V the input nMOS have a large overdrive, 10 mV moves C against
D by only 3.8 ps, and the offset grows to -33 mV.

Moving C and D to the bottom of the output latch changes both halves alike, so the offset
stays at zero, but the delay rises by 10 ps. With OUTM high in reset the top transistor of
I6 is on and the node below it charges to about a threshold below VDD. When C rises, OUTP
has to discharge that node as well as its own load. This is the usual rule of placing the
last input to arrive on the transistor next to the output, which our netlist follows.

## Files

| file | contents |
|---|---|
| `offset.spice` | the deck, tt 27 C 1.8 V on the as-built netlist, which runs by itself with `ngspice -b offset.spice` from this folder |
| `Makefile` | variant netlists, one deck per variant and corner, the runs and the table |
