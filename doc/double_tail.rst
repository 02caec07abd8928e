Double-tail comparator
======================

The second block is the conventional double-tail comparator of Section II.B of the
conference paper on the analysis and design of dynamic comparators. The input stage and
the latch each have a tail of their own, so the input pair can run on a small current for
a low offset while the latch gets a large one. It is drawn on ``nfet_01v8`` and
``pfet_01v8`` alone, and for now it has its specification (``specs/double_tail.yaml``,
the corners and rows of the locked double-tail limits), a hand sizing, its schematic and
symbol, a first look in ngspice, and its equation model, which the model document
describes in its section "Double-tail comparator" with its comparison against ngspice.
Its sizing by ``lapse size`` and its sign-off come next, and it has no layout yet.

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

Hand sizing
-----------

``designs/double_tail/start.yaml`` holds the hand sizing with a reason for each size, and
``lapse start specs/double_tail.yaml`` writes ``sizing.json`` from it, from which ``make``
draws the schematic and symbol and has xschem write the netlist. Pairs are sized equal
and every length but the input pair's is 0.15 um.

.. list-table:: Hand sizing (W / L in um, fingers)
   :header-rows: 1

   * - devices
     - size
   * - Mtail1
     - 1.5 / 0.15, 1
   * - M1, M2
     - 8 / 0.375, 4
   * - M3, M4
     - 0.5 / 0.15, 1
   * - MR1, MR2
     - 2.5 / 0.15, 2
   * - M7, M8
     - 3 / 0.15, 2
   * - M9, M10
     - 0.5 / 0.15, 1
   * - Mtail2
     - 3 / 0.15, 2

First look
----------

``tests/test_double_tail_first_look.py`` runs the schematic netlist through its own deck
(``tests/cases/double_tail_first_look.spice``): three decisions of -10, +10 and -10 mV
with 10 fF on each output. Both outputs must be below 10% of VDD when CLK rises, the right
one must rise past VDD/2 and stay above it until CLK falls, and the other must be back
below 10% of VDD by then. The delay runs from CLK at VDD/2 to the rising output at VDD/2.
The test ran at Vcm 0.9 V, and the same deck at Vcm 0.7 V, on 2026-12-26:

.. list-table:: Delay of the hand sizing on the schematic, second and third decisions
   :header-rows: 1

   * - corner
     - Vcm 0.9 V
     - Vcm 0.7 V
   * - tt, 27 C, 1.8 V
     - 245.2 ps
     - 578.6 ps
   * - ss, -40 C, 1.62 V
     - 323.1 ps
     - no decision

The first decision after the operating point is about 20 ps slower (262.9 and 343.3 ps at
0.9 V, 621.8 ps at tt and 0.7 V). At ss, -40 C, 1.62 V and Vcm 0.7 V fn and fp are still
near 1 V when CLK falls and the right output reaches only 0.32 V, so the vcm_range row
will need a faster first stage at the cold corners.
