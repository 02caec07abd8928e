Sizing and refinement
=====================

``lapse size specs/nand2_comparator.yaml`` (the first step of ``make``) sizes the
comparator. It solves the equation model (``doc/model.rst``) for the gate sizes and the
clock phase split, checks the result against batches of ngspice runs, corrects the model
where ngspice disagrees and solves again, until every binding row is met at every locked
corner. It then writes ``designs/nand2_comparator/sizing.json``, the schematics and
symbols beside it and the six sign-off benches in ``benches/``, each marked as
generated, and prints the sizing table, every row at every locked corner and the count of
ngspice runs it spent. The same text is kept in ``build/size/report.md``.

Variables
---------

Pairs share one entry, so I0 and I1, I2 and I3, I4 and I5, and I6 and I7 are always
equal. I0 and I1 size their four devices apart: the clock nMOS on pin a, the input nMOS
on pin b, and a pMOS on each pin. In every other gate both nMOS share one size, and so do
both pMOS.

.. list-table:: Variables of the solve (``lapse/topologies/nand2_comparator.py``, ``VARIABLES``)
   :header-rows: 1

   * - variable
     - range
     - device or phase
   * - ``input_w``, ``input_l``
     - 1 to 12 um, 0.15 to 0.6 um
     - input nMOS of I0 and I1
   * - ``clock_w``
     - 0.42 to 4 um
     - clock nMOS of I0 and I1
   * - ``clock_pmos_w``
     - 0.42 to 2 um
     - clock pMOS of I0 and I1
   * - ``input_pmos_w``, ``input_pmos_l``
     - 0.42 to 1 um, 0.15 to 4 um
     - input pMOS of I0 and I1
   * - ``i2_nmos_w``, ``i2_pmos_w``
     - 0.6 to 2 um, 0.6 to 8 um
     - I2 and I3
   * - ``i4_w``
     - 0.6 to 2 um
     - nMOS and pMOS of I4 and I5
   * - ``i6_nmos_w``, ``i6_pmos_w``
     - 0.6 to 5 um, 0.6 to 3 um
     - I6 and I7
   * - ``evaluate``, ``hold``
     - 0.45 to 0.8 ns, 0.3 to 0.8 ns
     - the phases; overlap stays at the spec's 50 ps and reset takes the rest of the 2 ns

The ranges span the sizes at which the model was held against ngspice, from the planning
point to the hand sizing. I2's pMOS and I6's nMOS reach further, to 8 and 5 um, because
their threshold mismatch carries most of the offset at 125 C and 1.62 V (see Offset at
the hot corners below). A first ``lapse size`` run of 2026-12-25 with wider ranges (I2's pMOS up to 8 um, the I0
pMOS up to 4 um) found a sizing with 0.45 um for I2's nMOS, 5.6 um for its pMOS and
3.6 um for I6's pMOS, at which the model put the delay at tt at 213 ps against 365 ps in
ngspice, and at which the corners it called worst were not the ones ngspice found worst.

The input pMOS may be long, because the clock pMOS alone restores A and B in reset and
the input pMOS only fights the input stack in evaluation. The 4 um end of its range is
the longest length of the model's device constants. Every other length is the kit
minimum of 0.15 um. The solver steps in the logarithm of
each variable. A device gets one finger for every 2 um of width, and at the end every W
and L is snapped to the 5 nm grid with each finger at least 0.42 um wide, and each phase
to whole picoseconds.

What the solve holds
--------------------

The cost is the energy per decision at its worst corner over 300 fJ, plus the area over
300 um2, plus ten times the shortfall of the energy and of the kickback against their
stretch limits less the 10% margin, each as a fraction of that bound (270 fJ at the
model's worst corner for energy, 9 mV onto the 200 fF column at the model's worst corner
for kickback). The stretch rows are weighed and not held, because a stretch row may be
out of reach (design note, section "Stretch rows"), and a solve that held one would then
find no sizing at all. A figure that the model cannot reach counts as three times its
bound.

The vcm_range row is not weighed. The model finds no decision at Vcm 0.7 V at the cold
1.62 V corners anywhere in the ranges, and with its shortfall in the cost the solve went
to an 0.75 ns evaluate phase, a 6 um input nMOS and I2, I4 and I6 at the low end of their
reach, where 40 samples gave an offset sigma of 8.1 mV against the model's 5.0 mV
(``lapse size`` runs of 2026-12-26). The same solve without it gave 4.4 mV.

The cost is minimised with scipy's COBYLA subject to these conditions, each at the
corners where the corrected model comes closest to it:

- delay and decision time at most their limits less the spec's 10% margin;
- offset sigma and the 3-sigma bound at the one of the specification's mismatch corners
  (``mismatch_corners``: tt_27_1v80, tt_125_1v62 and ff_125_1v62) where the corrected
  model comes closest. At tt the bound is 6 and 18 mV divided by 1.186, the one-sided 95%
  confidence of a sigma drawn from 40 samples, because the 40 samples of sign-off are
  another draw and can land that much higher. At the hot corners sign-off draws 200
  samples (``mismatch_samples``), whose confidence of 1.083 is inside the 10% margin,
  so the bound is 5.4 and 16.2 mV;
- the area at most 270 um2;
- A and C of the later side (1 mV input) through their thresholds within 90% of the
  evaluate phase;
- the decision within 90% of the window from CLK rising to CLKN falling;
- the output that was low back within 0.1% of VDD within 90% of the reset phase, with
  the model's reset time (``lapse.model.reset_time``, held against a transient waveform
  at 99% in ``tests/test_reset_model.py``), times the largest delay factor of the layout,
  since the extracted wiring slows the reset as it slows the delay. The reset row itself
  allows 1%, but at 1144 ps of reset the extracted outputs came back only to 99.80% at
  ss, -40 C, 1.62 V, and the memory row read 0.21 mV at ss, 125 C, 1.62 V, over its
  0.2 mV (sign-off run of 2026-12-26);
- a reset phase of at least 1100 ps. The model's reset time follows only the output, and
  A, B and the hold ring must settle too: a sizing with a 723 ps reset left a decision
  at ss, 125 C, 1.62 V that never settled on the schematic, and one with 873 ps met every
  row on the schematic but left the extracted outputs at 96.8% of VDD at ss, -40 C,
  1.62 V with 3.2 mV of memory (runs of 2026-12-26);
- an input nMOS gate area of at most 1.93 um2, that of the 3.24 / 0.595 um device with
  which the column's step row read 4.82% of VDD at ff, 125 C, 1.98 V, because the gate
  loads the floating column. At 4.32 / 0.59 um the step fell by 0.16 to 0.25% of VDD and
  left the row there (sign-off run of 2026-12-26), and at 3.54 / 0.6 um it read 4.770%
  against the row's 4.79% (sign-off run of 2026-12-27);
- an evaluate phase of at least 450 ps (the low end of its range). At 357 ps the
  extracted comparator on the columns lost its 1 mV decisions after each change of sign
  at ss, -40 C, 1.62 V, and the same layout with 450 ps decided them within 776 ps
  (sign-off run and ``signoff sim`` of 2026-12-27).

If COBYLA ends outside these conditions, which the stretch rows' pull on the cost can
cause, the cheapest point it saw inside them stands.

Each solve first evaluates its start and 31 points of a fixed Sobol sequence over its
range, and starts from the cheapest one that meets every condition. If none does, COBYLA
first minimises the shortfall alone and then the cost. If the snapped sizing misses a
condition, the solve runs again with that much more slack required. The first solve
starts from the hand sizing that the block was first signed off with, at the spec's
phases, with I0's clock nMOS at 2 / 0.15 um and its input pMOS at 0.42 / 4 um as in the
review run of the low common mode. It moves no variable by more than a factor of 2 from
there. A first solve over the whole range found I2's pMOS at 1.59 um and I6's nMOS at
1.3 um, where the model put the offset sigma at 4.8 mV and 40 ngspice samples at
7.98 mV. The offset budget study on that sizing and on the sizing before it
(2026-12-26) shows why: the share of each I2 pMOS on A went from 1.79 to 3.78 mV, where
the model's time gain for it fell from 0.21 to 0.20 against 0.23 and 0.32 in the study,
and the share of each I6 top nMOS went from 1.06 to 2.85 mV, which the model carries in
its fixed residual. From the planning point of the design note (I0 and I1 nMOS 3 / 0.15 um, every
other device 1 um) COBYLA stalled with the offset sigma 1 to 2 mV over its bound in the
solver runs of 2026-12-25, although the model holds feasible sizings (I0 and I1 nMOS at
6 / 0.5 um, for one).

Refinement
----------

Each round of ``lapse/refine.py`` runs ngspice through spicelib, one run folder per
worker, one ngspice thread per run and as many workers as the process may use cores.
The decks are the sign-off benches rendered at the corner's process section of the
kit's combined library, temperature and supply, on the sized schematic netlisted by
xschem as in the build. They drive the comparator from ideal sources, where sign-off
reads the decision and offset benches through the two read-out columns
(``doc/cim_column.rst``), so the refinement leaves out the kickback of the floating
column. On the extracted netlists the columns took the decision time from 445.6 to
373.7 ps at tt and from 632.0 to 619.3 ps at sf, -40 C, 1.62 V, and moved the offset of
one of three mismatch samples at tt by 1.17 mV.

1. Before any bench runs, an operating point of every device of the sizing at each
   process and temperature of the locked corners checks that the kit's binned models
   accept the geometry. Some do not. nfet_01v8 at 5.685 / 0.45 um in three fingers stops
   ngspice at fs, -40 C with a negative Pclm, while the same width in one or two fingers
   runs (single-device runs of 2026-12-25). Others run but are modelled far too weak.
   pfet_01v8 at 5.55 / 0.15 um carries 0.13 mA in three fingers and 0.95 mA in two, at
   tt with its gate at 0 V and its drain at 0.9 V, and a sizing run with that I2 pMOS lost
   its decisions at 400 mV at tt (runs of 2026-12-27). The same operating point therefore
   holds each device beside a twin of the same W and L in one finger, and a device with
   less than 0.7 of its twin's current at any of those corners counts as refused. A
   refused device is drawn in one finger fewer, and at one finger at the next shorter
   length where the kit's bins meet, until the check passes.
2. The transient and decision benches run at the two corners the corrected model finds
   worst for delay, decision and reset, and at every corner that missed in an earlier
   round.
3. One correction factor for each of delay and decision is fitted by least squares, and
   the ratio of ngspice to the model at each corner run is kept. The next solve holds a
   corner at its own ratio where it has one, and moves no variable by more than a factor
   of 1.5 from the sizing that ran, where those ratios still hold.
4. When those runs meet their rows, the same benches run at all 21 locked corners.
5. When every corner meets, 40 mismatch samples of the offset bench run at each
   mismatch corner with fixed seeds (4211 to 4250), through the kit's continuous models
   with their mismatch switched on, since the mismatch sections of the combined library
   do not load in ngspice. The sigma and 3-sigma bound of each corner must be met, and
   their ratio to the model is held at that corner in the next solve.
6. The loop stops when every row is met, or after four rounds.

The delay and decision figures of sign-off come from the extracted netlist with
signoff's own models, and are 1.29 to 1.62 times the schematic figures of the combined
library. LAPSE does not extract a layout inside the loop. It multiplies each schematic
figure by the ratio that the last sign-off run of a sized layout showed at that corner,
kept in ``designs/nand2_comparator/layout_factor.json`` (``make layout-factor``, from
the sign-off run of the hand sizing at commit 5d82378). The ratio was measured on
another sizing, so it is an estimate, and the sign-off run of the new layout is the
judge.

The ratios belong to the kit and topology that they were measured on, at the corners of
``specs/nand2_comparator.yaml``. A specification with a corner box of its own takes, at
each of its corners, the ratio of the measured corner of the same process that is
nearest in temperature and supply, and the report names every corner that lies outside
the measured span (-40 to 125 C, 1.62 to 1.98 V). A topology with no layout, such as the
double-tail, has no ratios, and its figures are schematic figures.

Result
------

``make size`` on 2026-12-27 (8 cores, 14 minutes; the report is ``build/size/report.md``)
ran one round. The first solve took 883 model evaluations. The round ran 55 operating
points of the model check, the transient and decision benches at the model's worst
corners and at all 21 corners, and 40 offset samples at each of the three mismatch
corners: 222 ngspice runs, of which 167 were transient analyses. Every binding row is met
at every locked corner, but not with the margin at the hot corners: the offset sigma
at ff, 125 C, 1.62 V is 5.47 mV against the 5.4 mV that the solve holds there, and the
3-sigma bound 16.75 mV against 16.2 mV. With those ratios to the model the corrected
model finds no sizing inside the 270 um2 of area and the input nMOS's gate area, so the
round's sizing stands, and the report says that the rounds did not meet every row with
the margin. Sign-off's 200 samples are the judge of the hot corners (design note,
section "Sign-off figures").

.. list-table:: LAPSE's sizing (W / L in um, fingers)
   :header-rows: 1

   * - gates
     - device
     - size
   * - I0, I1
     - clock nMOS, input nMOS
     - 1.115 / 0.15, 1 and 3.3 / 0.565, 1
   * - I0, I1
     - clock pMOS, input pMOS
     - 0.78 / 0.15, 1 and 0.505 / 1.255, 1
   * - I2, I3
     - nMOS, pMOS
     - 1.985 / 0.15, 1 and 5.3 / 0.15, 1
   * - I4, I5
     - nMOS, pMOS
     - 1.005 / 0.15, 1 and 1.005 / 0.15, 1
   * - I6, I7
     - nMOS, pMOS
     - 4.92 / 0.15, 2 and 3 / 0.15, 2

The phases are 450 ps evaluate, 50 ps overlap, 334 ps hold and 1166 ps reset.

.. list-table:: The same run, worst corner of each row (schematic, combined library)
   :header-rows: 1

   * - row
     - model
     - corrected model
     - ngspice
     - ngspice times the layout factor
     - limit
   * - delay, ss -40 C 1.62 V
     - 391.4 ps
     - 475.5 ps
     - 325.3 ps
     - 487.8 ps
     - 600 ps
   * - decision, sf -40 C 1.62 V
     - 427.3 ps
     - 482.6 ps
     - 393.0 ps
     - 576.9 ps
     - 1000 ps
   * - offset sigma, 40 samples, at tt, tt_125_1v62 and ff_125_1v62
     - 4.7, 5.1 and 5.3 mV
     - 4.5, 5.4 and 5.5 mV
     - 4.45, 5.41 and 5.47 mV
     -
     - 6 mV
   * - offset 3-sigma bound, the same samples
     - 14.2, 15.3 and 15.8 mV
     - 13.4, 16.6 and 16.8 mV
     - 13.44, 16.55 and 16.75 mV
     -
     - 18 mV
   * - area (model)
     - 250.2 um2
     -
     -
     -
     - 300 um2
   * - energy, tt (stretch)
     - 357.6 fJ
     -
     - 454.7 fJ
     -
     - 300 fJ

The fitted factors were 1.215 for delay, 1.129 for decision and 0.937 for the offset
sigma at tt, and the reset started at 1.619, the largest delay factor of the layout.
At the hot corners ngspice's offset is 1.06 and 1.03 times the model's, with the
measured residual of each corner (``doc/model.rst``).

The sizing before the offset was held at the hot corners came from the same command on
2026-12-26: I0 and I1 at 1.76 / 0.15 um clock nMOS, 3.24 / 0.595 um input nMOS,
1.155 / 0.15 um clock pMOS and 0.54 / 2.46 um input pMOS, I2 0.83 / 4 um in two pMOS
fingers, I4 1.08 um, I6 2.52 / 2.09 um in two fingers, and phases of 402, 50, 376 and
1172 ps, in 109 ngspice runs. Its offset sigma at ff, 125 C, 1.62 V was 6.63 mV over
200 samples of the extracted netlist.

The sizing before the input gates were sized apart came from the same command on
2026-12-25: I0 and I1 at 5.18 / 0.43 um nMOS in two fingers and 0.955 / 0.15 um pMOS, I2
0.86 / 3.68 um, I4 0.77 um, I6 1.57 / 1.54 um, and phases of 376, 50, 441 and 1133 ps, in
108 ngspice runs.

Against a generic optimiser
---------------------------

``studies/generic_optimiser`` ran scipy's differential evolution on the variables
and ranges of that time, before the input gates were sized apart, driving the transient
and decision benches at tt only, with the same cost and the same layout factors, for a fixed budget of 300 runs, and then checked its best
candidate at every locked corner and on the same 40 offset seeds (run of 2026-12-25, its
README).

.. list-table::
   :header-rows: 1

   * - sizing
     - ngspice runs
     - binding rows missed at a locked corner
   * - LAPSE (``lapse size``)
     - 108 (86 transient analyses, 22 operating points)
     - none, on the schematic times the layout factor; none in the sign-off run of the
       extracted layout
   * - differential evolution at tt
     - 382 (300 in the search, 82 in the check)
     - delay at 7 corners (no decision at all at fs, -40 C, 1.98 V), decision at 2 fs
       corners, and the offset 3-sigma bound (18.2 mV, with the sigma at 6.0 mV)

The generic optimiser met every row at tt with the margin and missed three of the six
binding rows elsewhere, because tt shows neither the slow corners nor the offset of the
devices past the input pair. Its two runs of one candidate had not finished after 14
minutes at tt (input nMOS 4.155 / 0.56 um in three fingers), a geometry inside the ranges
that LAPSE has not met but could.
