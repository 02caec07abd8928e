Eight-NAND2 comparator
======================

The comparator is the eight-gate circuit of "An ultra-low voltage, ultra-low power fully
synthesizable comparator built from NAND-2 gates only" (Section II and the Verilog netlist
of Fig. 6), built here from our own transistor-level NAND2 cells on SKY130 1.8 V devices
(``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``). It is the read-out of a
16-row charge-domain compute-in-memory column, so VINP is the column node and VINM the
reference.

How it works
------------

We run the circuit in race mode. I0 and I1 have a strong nMOS stack and a weak pMOS, which
puts their trip point below the lowest input common mode at every corner. When CLK rises,
both A and B discharge, and the side with the higher input discharges faster. I2 and I3
turn the falling A and B into rising C and D in the same order, and the output latch
(I6 and I7), released from (1, 1) by reset, regenerates from that time difference. In the
hold phase A and B return high, and I2 to I5 form a ring that keeps C = D = 1 while the
latch finishes. In reset, CLKN low forces E = F = 1, so C = D = 0 and both outputs return
high.

With VINP above VINM, A falls first, C rises first and OUTP falls. OUTP and OUTM keep the
names of the paper's VOutp and VOutm.

Each NAND2 has two series nMOS and two parallel pMOS. Its pin ``a`` drives the top nMOS
(drain at the output) and pin ``b`` the bottom nMOS (source at VSS).

.. list-table:: Gates as built
   :header-rows: 1

   * - gate
     - a (top nMOS)
     - b (bottom nMOS)
     - output
   * - I0, I1
     - CLK
     - VINP, VINM
     - A, B
   * - I2, I3
     - A, B
     - E, F
     - C, D
   * - I4, I5
     - C, D
     - CLKN
     - F, E
   * - I6, I7
     - C, D
     - OUTM, OUTP
     - OUTP, OUTM

Departures from the printed netlist
-----------------------------------

The paper's netlist wires I2 as NAND(A, E) but I3 as NAND(F, B), so A and B sit on
different transistors of their gates. A NAND2 is not symmetric in its inputs, and the
printed wiring gives a systematic offset. We wire I3 as NAND(B, F). The study in
``studies/printed_netlist`` (``make -C studies/printed_netlist -j3``, schematic level)
measured the offset by bisection:

.. list-table:: Systematic offset of the printed and the built wiring
   :header-rows: 1

   * - corner
     - as built (mV)
     - printed I3 (mV)
   * - tt, 27 C, 1.8 V
     - 0.00
     - -25.9
   * - ss, -40 C, 1.62 V
     - 0.00
     - -13.0
   * - ff, 125 C, 1.98 V
     - 0.00
     - -33.5

With the printed wiring the D side must also charge the node between I3's two nMOS,
because F keeps the top device on after B falls. That adds 14 to 27 ps to D, which is
worth 13 to 33 mV of input depending on the gain of the input stage at the corner.

The input sits on the bottom nMOS of I0 and I1 (source at VSS). This keeps the drain
swing that couples into VINP small, which matters once VINP is the 200 fF column node.
In I6 and I7, C and D take the top nMOS and the cross-coupled output the bottom one. The
bottom device's gate is high during reset, so it grounds the stack node and the latch
keeps no charge from the last decision. The same study found this order 10 ps faster
than the reverse (228 against 238 ps at tt).

Clock phases
------------

CLKN is a port of its own, not the complement of CLK. Each 2 ns period at 500 MHz has
four parts, and the benches drive both clocks from sources with 20 ps edges.

.. list-table:: Clock phases (times between 50% crossings)
   :header-rows: 1

   * - phase
     - CLK
     - CLKN
     - length
     - what happens
   * - evaluate
     - 1
     - 0
     - 0.5 ns
     - A and B discharge, C and D rise, the output latch starts to regenerate
   * - overlap
     - 1
     - 1
     - 50 ps
     - the ring closes while C and D are still high
   * - hold
     - 0
     - 1
     - 0.45 ns
     - A = B = 1, the ring holds C = D = 1, the latch finishes and keeps the decision
   * - reset
     - 0
     - 0
     - 1.0 ns
     - E = F = 1, C = D = 0, both outputs return to 1

The outputs are valid from the decision until CLKN falls. CLKN must rise before CLK
falls. With a large input one of C and D is still low at the end of evaluation, and the
ring must close from (1, 0) or (0, 1) before B or A rises again. Schematic runs at all
21 locked corners, with inputs 0.45 and 0.9 V apart, held every decision down to an
overlap of -10 ps (CLK falling 10 ps before CLKN rises) and lost some from -12 ps at
ff and fs, 125 C, 1.98 V. The ``held`` bench keeps this case in sign-off (see below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VINP, VINM
     - input
     - comparator inputs; VINP is the column node
   * - CLK
     - input
     - evaluate when high
   * - CLKN
     - input
     - hold when high, reset when both clocks are low
   * - OUTP, OUTM
     - output
     - OUTP low when VINP is the higher input; (1, 1) during reset
   * - VDD, VSS
     - supply
     - 1.8 V nominal

Sizes
-----

The sizing is ``designs/nand2_comparator/sizing.json``. It was chosen by hand at the
planning point and will be replaced by LAPSE's own sizing. W is the total over all
fingers, and every size sits on the 5 nm grid with each finger at least 0.42 um wide.

.. list-table:: Device sizes (um)
   :header-rows: 1

   * - gates
     - nMOS W / L / fingers
     - pMOS W / L / fingers
   * - I0, I1
     - 3.0 / 0.15 / 2
     - 0.42 / 0.15 / 1
   * - I2, I3
     - 1.0 / 0.15 / 1
     - 1.0 / 0.15 / 1
   * - I4, I5
     - 1.0 / 0.15 / 1
     - 1.0 / 0.15 / 1
   * - I6, I7
     - 1.0 / 0.15 / 1
     - 1.0 / 0.15 / 1

This point does not meet the offset rows. The kit's nfet_01v8 mismatch gives about
8.4 mV per input device at 3/0.15 um, so the input pair alone is near 12 mV sigma against
the 6 mV of the specification. The decision and offset benches and the resize toward
those rows come next.
