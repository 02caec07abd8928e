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
equal. Both nMOS of a gate share one size, and so do both pMOS.

.. list-table:: Variables of the solve (``lapse/sizing.py``, ``VARIABLES``)
   :header-rows: 1

   * - variable
     - range
     - device or phase
   * - ``input_w``, ``input_l``
     - 1 to 12 um, 0.15 to 0.6 um
     - nMOS of I0 and I1 (input and clock device)
   * - ``input_pmos_w``
     - 0.42 to 1 um
     - pMOS of I0 and I1
   * - ``i2_nmos_w``, ``i2_pmos_w``
     - 0.6 to 2 um, 0.6 to 4 um
     - I2 and I3
   * - ``i4_w``
     - 0.6 to 2 um
     - nMOS and pMOS of I4 and I5
   * - ``i6_nmos_w``, ``i6_pmos_w``
     - 0.6 to 3 um
     - I6 and I7
   * - ``evaluate``, ``hold``
     - 0.3 to 0.8 ns
     - the phases; overlap stays at the spec's 50 ps and reset takes the rest of the 2 ns

The ranges span the sizes at which the model was held against ngspice, from the planning
point to the hand sizing. A first ``lapse size`` run of 2026-12-25 with wider ranges (I2's pMOS up to 8 um, the I0
pMOS up to 4 um) found a sizing with 0.45 um for I2's nMOS, 5.6 um for its pMOS and
3.6 um for I6's pMOS, at which the model put the delay at tt at 213 ps against 365 ps in
ngspice, and at which the corners it called worst were not the ones ngspice found worst.

Every other length is the kit minimum of 0.15 um. The solver steps in the logarithm of
each variable. A device gets one finger for every 2 um of width, and at the end every W
and L is snapped to the 5 nm grid with each finger at least 0.42 um wide, and each phase
to whole picoseconds.

What the solve holds
--------------------

The cost is the energy per decision at its worst corner over 300 fJ, plus the area over
300 um2. It is minimised with scipy's COBYLA subject to these conditions, each at the
corners where the corrected model comes closest to it:

- delay and decision time at most their limits less the spec's 10% margin;
- offset sigma and the 3-sigma bound at tt at most 6 and 18 mV divided by 1.186, the
  one-sided 95% confidence of a sigma drawn from 40 samples, because the 40 samples of
  sign-off are another draw and can land that much higher;
- the area at most 270 um2;
- A and C of the later side (1 mV input) through their thresholds within 90% of the
  evaluate phase;
- the decision within 90% of the window from CLK rising to CLKN falling;
- the output that was low back at 99% of VDD within 90% of the reset phase, with the
  model's reset time (``lapse.model.reset_time``, held against a transient waveform in
  ``tests/test_reset_model.py``).

Each solve first evaluates its start and 31 points of a fixed Sobol sequence over its
range, and starts from the cheapest one that meets every condition. If none does, COBYLA
first minimises the shortfall alone and then the cost. If the snapped sizing misses a
condition, the solve runs again with that much more slack required. The first solve
starts from the hand sizing that the block was first signed off with, at the spec's
phases. From the planning point of the design note (I0 and I1 nMOS 3 / 0.15 um, every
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
   runs (single-device runs of 2026-12-25). A refused device is drawn in one finger fewer,
   and at one finger at the next shorter length where the kit's bins meet, until the
   check passes.
2. The transient and decision benches run at the two corners the corrected model finds
   worst for delay, decision and reset, and at every corner that missed in an earlier
   round.
3. One correction factor for each of delay and decision is fitted by least squares, and
   the ratio of ngspice to the model at each corner run is kept. The next solve holds a
   corner at its own ratio where it has one, and moves no variable by more than a factor
   of 1.5 from the sizing that ran, where those ratios still hold.
4. When those runs meet their rows, the same benches run at all 21 locked corners.
5. When every corner meets, 40 mismatch samples of the offset bench run at tt with
   fixed seeds (4211 to 4250), through the kit's continuous models with their mismatch
   switched on, since the mismatch sections of the combined library do not load in
   ngspice. Their sigma and 3-sigma bound correct the model's offset.
6. The loop stops when every row is met, or after four rounds.

The delay and decision figures of sign-off come from the extracted netlist with
signoff's own models, and are 1.29 to 1.62 times the schematic figures of the combined
library. LAPSE does not extract a layout inside the loop. It multiplies each schematic
figure by the ratio that the last sign-off run of a sized layout showed at that corner,
kept in ``designs/nand2_comparator/layout_factor.json`` (``make layout-factor``, from
the sign-off run of the hand sizing at commit 5d82378). The ratio was measured on
another sizing, so it is an estimate, and the sign-off run of the new layout is the
judge.

Result
------

``make`` on 2026-12-25 (8 cores, 3 min 21 s for the whole ``make``; the report is
``build/size/report.md``) met every binding row in the first round. The first solve
took 291 model evaluations. One operating-point check refused the geometry of a device
and the next one passed, so the round ran 22 operating points, the transient and decision
benches at the model's four worst corner and row pairs, both benches at all 21 corners,
and 40 offset samples: 108 ngspice runs, of which 86 were transient analyses.

.. list-table:: LAPSE's sizing (W / L in um, fingers)
   :header-rows: 1

   * - gates
     - nMOS
     - pMOS
   * - I0, I1
     - 5.18 / 0.43, 2
     - 0.955 / 0.15, 1
   * - I2, I3
     - 0.86 / 0.15, 1
     - 3.68 / 0.15, 2
   * - I4, I5
     - 0.77 / 0.15, 1
     - 0.77 / 0.15, 1
   * - I6, I7
     - 1.57 / 0.15, 1
     - 1.54 / 0.15, 1

The phases are 376 ps evaluate, 50 ps overlap, 441 ps hold and 1133 ps reset.

.. list-table:: The same run, worst corner of each row (schematic, combined library)
   :header-rows: 1

   * - row
     - model
     - corrected model
     - ngspice
     - ngspice times the layout factor
     - limit
   * - delay, ss -40 C 1.62 V
     - 360.1 ps
     - 498.3 ps
     - 340.7 ps
     - 510.8 ps
     - 600 ps
   * - decision, sf -40 C 1.62 V
     - 569.3 ps
     - 593.8 ps
     - 432.4 ps
     - 634.7 ps
     - 1000 ps
   * - offset sigma, tt, 40 samples
     - 5.0 mV
     - 4.8 mV
     - 4.82 mV
     -
     - 6 mV
   * - offset 3-sigma bound
     - 15.0 mV
     - 14.6 mV
     - 14.57 mV
     -
     - 18 mV
   * - area (model)
     - 206.7 um2
     -
     -
     -
     - 300 um2
   * - energy, tt (stretch)
     - 349.8 fJ
     -
     - 429.5 fJ
     -
     - 300 fJ

The fitted factors were 1.384 for delay, 1.043 for decision and 0.967 for the offset
sigma. The model's delay is the earlier of the decision and the common level of the
outputs crossing VDD/2, and it is low wherever the leading output gets ahead of the
common fall, as ``doc/model.rst`` (Against ngspice) found. The decision row was judged
worst at ss by the model and at sf by ngspice.

Against a generic optimiser
---------------------------

``studies/generic_optimiser`` ran scipy's differential evolution on the same variables
and ranges, driving the transient and decision benches at tt only, with the same cost
and the same layout factors, for a fixed budget of 300 runs, and then checked its best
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
