Double-tail comparator
======================

The second block is the conventional double-tail comparator of Section II.B of the
conference paper on the analysis and design of dynamic comparators. The input stage and
the latch each have a tail of their own, so the input pair can run on a small current for
a low offset while the latch gets a large one. It is drawn on ``nfet_01v8`` and
``pfet_01v8`` alone. It has its specification (``specs/double_tail.yaml``, the corners
and rows of the locked double-tail limits), a hand sizing, its schematic and symbol, its
benches, its equation model (model document, section "Double-tail comparator"), a
sizing by ``lapse size`` and a sign-off of its schematic in CI. It has no layout yet.

Circuit
-------

While CLK is low, M3 and M4 precharge fn and fp to VDD, MR1 and MR2 then hold both
outputs at ground, and Mtail2 is off because CLKB is high. When CLK rises, Mtail1
discharges fn and fp through the input pair, the side with the higher input faster. The
first of fn and fp to fall releases its output through MR1 or MR2, Mtail2 charges that
output through M7 or M8, and the cross-coupled pair M7 to M10 regenerates. For VINP above
VINM, fn falls first and OUTP rises. The outputs therefore reset low and decide with a
rising edge, the opposite of the NAND2 comparator, and a decision must stand until CLK
falls, because there is no hold phase.

.. list-table:: Devices (``lapse/topologies/double_tail.py``)
   :header-rows: 1

   * - device
     - drain, gate, source
     - role
   * - Mtail1
     - tail1, CLK, VSS
     - input stage tail
   * - M1, M2
     - fn / fp, VINP / VINM, tail1
     - input pair
   * - M3, M4 (pMOS)
     - fn / fp, CLK, VDD
     - precharge of fn and fp
   * - MR1, MR2
     - OUTP / OUTM, fn / fp, VSS
     - intermediate pair, holds the outputs low until fn or fp falls
   * - M7, M8 (pMOS)
     - OUTP / OUTM, OUTM / OUTP, tail2
     - latch pMOS
   * - M9, M10
     - OUTP / OUTM, OUTM / OUTP, VSS
     - latch nMOS
   * - Mtail2 (pMOS)
     - tail2, CLKB, VDD
     - latch tail

The ports are VINP, VINM, CLK, CLKB, OUTP, OUTM, VDD and VSS. The clock at 500 MHz has an
evaluate and a reset phase of 1 ns each, with 20 ps edges, and CLKB is its complement.

Sizes
-----

``lapse size specs/double_tail.yaml`` (in ``make``) solves the sizing on the model and
refines it on the schematic, as for the NAND2 comparator (``doc/sizing.rst``), with one
width for each pair and tail, the input pair's length and the evaluate phase as
variables. It starts from the hand sizing in ``designs/double_tail/start.yaml``, which
gives the reason for each size (``lapse start`` writes it as a sizing file). The double-tail
has no layout, so no layout factors enter, and the report says that its figures are
schematic figures. Pairs are sized equal and every length but the input pair's is
0.15 um. M3 and M4 keep 1 um at least, because at 0.5 um fn and fp were not back at VDD
after the 1 ns reset at ss, -40 C, 1.62 V, and the memory bench read 0.45 mV there
(sign-off run of 2026-12-26 on the first hand sizing).

.. list-table:: Sizes (W / L in um, fingers)
   :header-rows: 1

   * - devices
     - hand sizing
     - LAPSE's sizing
   * - Mtail1
     - 1.5 / 0.15, 1
     - 3.05 / 0.15, 1
   * - M1, M2
     - 8 / 0.375, 4
     - 11.67 / 0.285, 6
   * - M3, M4
     - 1 / 0.15, 1
     - 1.17 / 0.15, 1
   * - MR1, MR2
     - 2.5 / 0.15, 2
     - 2.82 / 0.15, 2
   * - M7, M8
     - 3 / 0.15, 2
     - 3.65 / 0.15, 1
   * - M9, M10
     - 0.5 / 0.15, 1
     - 0.85 / 0.15, 1
   * - Mtail2
     - 3 / 0.15, 2
     - 1.805 / 0.15, 1
   * - evaluate, reset
     - 1000, 1000 ps
     - 987, 1013 ps

The sizing run of 2026-12-27 (3 workers, 4 minutes 32 seconds) met every binding row
with the margin in its first round: 120 ngspice runs, of which 87 were transient analyses
and 33 operating points that check the kit's models, and 194 model evaluations. The
model check drew Mtail1, M7 and M8 in one finger, because the kit's models give them in
two fingers a current off that of one finger by more than a factor 1.43 at some corner
(M7 0.37 of it), and the solve is otherwise that of 2026-12-26. Its 40 offset samples
gave 4.3 mV of sigma, where the 40 samples of the sign-off run give 5.17 mV. The solve weighs the energy and the area and trades them
against the delay: Mtail2 is narrower, which saves energy at the fast 1.98 V corners, and
the input pair is wider, which pays for the offset that a faster first stage costs. The
kickback weighs nothing in the cost, since it is over three times its bound everywhere,
where the shortfall is capped.

First look
----------

``tests/test_double_tail_first_look.py`` runs the committed schematic netlist through its
own deck (``tests/cases/double_tail_first_look.spice``): three decisions of -10, +10 and
-10 mV with 10 fF on each output. Both outputs must be below 10% of VDD when CLK rises,
the right one must rise past VDD/2 and stay above it until CLK falls, and the other must
be back below 10% of VDD by then. The delay runs from CLK at VDD/2 to the rising output at
VDD/2. The test ran at Vcm 0.9 V, and the same deck at Vcm 0.7 V, on 2026-12-26:

.. list-table:: Delay on the schematic, second and third decisions
   :header-rows: 1

   * - corner
     - hand sizing, 0.9 V
     - hand sizing, 0.7 V
     - LAPSE's sizing, 0.9 V
     - LAPSE's sizing, 0.7 V
   * - tt, 27 C, 1.8 V
     - 251.7 ps
     - 613.0 ps
     - 275.5 ps
     - 560.8 ps
   * - ss, -40 C, 1.62 V
     - 328.3 ps
     - no decision
     - 390.9 ps
     - no decision

The first decision after the operating point is 10 to 20 ps slower. At ss, -40 C, 1.62 V
and Vcm 0.7 V the right output reaches only 0.15 V before CLK falls, so the vcm_range row
needs a faster first stage at the cold corners than either sizing has.

Benches
-------

The benches in ``benches/double_tail/`` are written by ``lapse size`` from the same
templates as the NAND2 comparator's. The templates take the clocks, the valid window and
the deciding edge from the topology: CLKB is drawn as the complement of CLK, the outputs
are read just before CLK falls, and a decision is an output rising past VDD/2 while the
other stays below. The decision row of the locked limits reads "held until the hold phase
ends". The double-tail has no hold phase, so its outputs must be right and stay right until
CLK falls, which at 500 MHz and 50% duty is the row's 1000 ps itself (987 ps at LAPSE's
split). There is no held bench. The own rows are those of the NAND2 comparator that
apply: the reset level, here the higher output as a share of VDD when CLK rises (at most
1%), and the memory (at most 0.2 mV at tt and at ss, 1.62 V, -40 and 125 C). The decision
and kickback benches read the comparator through the two columns, as the NAND2
comparator's do. The offset bench drives the inputs directly:
``tests/test_double_tail_readout.py`` finds the columns moving the offset of the nominal
netlist and of three mismatch samples at tt by at most 0.29 mV at the hand sizing and at
LAPSE's sizing (runs of 2026-12-26), within the 0.3 mV that the comparison allows.

Sign-off on the schematic
-------------------------

``signoff run signoff/double_tail.toml`` holds the schematic to every row (the
ROW/schematic items), and the rows themselves stay open until a layout exists. The run
of 2026-12-27 on LAPSE's sizing, beside LAPSE's model at the same corner (``lapse size``
report, ``make model-double-tail``):

.. list-table:: Worst figure of each row on the schematic
   :header-rows: 1

   * - row
     - limit
     - ngspice
     - corner
     - model
   * - delay
     - 600 ps
     - 419.8 ps
     - sf_m40_1v62
     - 431.6 ps
   * - decision
     - 1000 ps
     - 717.3 ps
     - sf_m40_1v62
     - 778.3 ps
   * - offset sigma (40 samples)
     - 6 mV
     - 5.17 mV
     - tt_27_1v80, sampled at tt only
     - 4.8 mV
   * - offset 3-sigma bound
     - 18 mV
     - -16.01 and 15.01 mV
     - tt_27_1v80, sampled at tt only
     - 14.3 mV
   * - area
     - 300 um2
     - no layout
     -
     - 117.6 um2
   * - reset (own row)
     - 1% of VDD
     - 0.0060%
     - ss_125_1v62
     -
   * - memory (own row)
     - 0.2 mV
     - 0 mV
     - all three
     -
   * - kickback (stretch)
     - 10 mV
     - 77.6 mV
     - ff_125_1v98
     - 58.6 mV
   * - energy (stretch)
     - 300 fJ
     - 374.9 fJ
     - fs_125_1v98
     - 297.7 fJ
   * - vcm_range (stretch)
     - 1000 ps
     - 2000 ps (no decision)
     - 7 corners at -40 C
     - 1709.0 ps at ss_m40_1v62

Every binding row is met on the schematic at the corners where it was run (the offset
was sampled at tt only), and none of the three stretch rows is. The model's decision time is the
time for the outputs to part by VDD/2 at 1 mV, which the decision bench does not
measure: the bench runs eight cycles at 1 mV beyond the offset and takes the time until
both outputs stand on their sides of VDD/2. At sf, -40 C, 1.62 V and Vcm 1.1 V each
output of LAPSE's sizing reaches VDD/2 only in the last time step before CLK falls, which
the decision bench first failed to measure and now scores as no decision, the full
period (``tests/test_double_tail_benches.py``).

Beside the NAND2 comparator
---------------------------

The NAND2 comparator's figures are from its sign-off on the extracted netlist (design
note of the comparator, section "Sign-off figures"), the double-tail's from its schematic,
so the double-tail's will grow once it is laid out: the NAND2 comparator's delay grew by
about 1.4 times from schematic to extracted netlist.

.. list-table:: Worst figure and its corner
   :header-rows: 1

   * - figure
     - NAND2 comparator, extracted
     - double-tail, schematic
   * - delay
     - 435.5 ps, ss_m40_1v62
     - 419.8 ps, sf_m40_1v62
   * - decision
     - 800.2 ps, ss_m40_1v62
     - 717.3 ps, sf_m40_1v62
   * - offset sigma
     - 5.89 mV at ff_125_1v62 (200 samples), 4.53 mV at tt, on the columns
     - 5.17 mV, tt_27_1v80, sampled at tt only, on ideal sources
   * - energy
     - 886.7 fJ, ff_125_1v98 (612.4 fJ at tt)
     - 374.9 fJ, fs_125_1v98 (265.0 fJ at tt)
   * - kickback
     - 10.5 mV, ff_125_1v62
     - 77.6 mV, ff_125_1v98
   * - decisions at Vcm 0.7 and 1.1 V
     - no decision at any corner
     - no decision at 7 corners at -40 C, 737.6 ps at tt

The double-tail needs about half the energy, because its latch draws current only until
the outputs part, where the NAND2 comparator's eight gates all switch, and it decides at
the low common mode at the warm and fast corners. Its input pair, which turns on from off
each decision, kicks the column about seven times harder.
