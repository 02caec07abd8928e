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
puts their trip point below the 0.9 V input common mode at every corner (though not below
0.7 V, see Sign-off figures). When CLK rises,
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
measured the offset by bisection, first with the first sizing, when the wiring was
chosen, and again with the hand sizing:

.. list-table:: Systematic offset of the printed I3 wiring (the built wiring gives 0.00 mV)
   :header-rows: 1

   * - corner
     - first sizing (mV)
     - hand sizing (mV)
   * - tt, 27 C, 1.8 V
     - -25.9
     - -13.7
   * - ss, -40 C, 1.62 V
     - -13.0
     - -7.4
   * - ff, 125 C, 1.98 V
     - -33.5
     - -18.4

With the printed wiring the D side must also charge the node between I3's two nMOS,
because F keeps the top device on after B falls. With the first sizing that added 14 to
27 ps to D, worth 13 to 33 mV of input depending on the gain of the input stage at the
corner.

The input sits on the bottom nMOS of I0 and I1 (source at VSS). This keeps the drain
swing that couples into VINP small, which matters once VINP is the 200 fF column node.
In I6 and I7, C and D take the top nMOS and the cross-coupled output the bottom one. The
bottom device's gate is high during reset, so it grounds the stack node and the latch
keeps no charge from the last decision. The same study found this order faster than the
reverse at tt: 228 against 238 ps with the first sizing, 227 against 232 ps with the
hand sizing.

Clock phases
------------

CLKN is a port of its own, not the complement of CLK. Each 2 ns period at 500 MHz has
four parts, and the benches drive both clocks from sources with 20 ps edges. The offset
figures hold for clock edges of about 20 ps at the pins, as the benches drive them, and
the offset grows with a slower edge, so each clock needs a strong driver. The split
is sized with the gates by ``lapse size`` (``doc/sizing.rst``) and written into
``sizing.json`` and the benches. The hand sizing ran 500, 50, 450 and 1000 ps, and
LAPSE's sizing before the input gates were sized apart 376, 50, 441 and 1133 ps. The
reset is held to at least 1100 ps, because a shorter one left a memory of the last
decision on the extracted netlist, and the evaluate phase to at least 450 ps, because at
357 ps the decisions on the columns after a change of sign were lost at ss, -40 C,
1.62 V (``doc/sizing.rst``).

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
     - 450 ps
     - A and B discharge, C and D rise, the output latch starts to regenerate
   * - overlap
     - 1
     - 1
     - 50 ps
     - the ring closes while C and D are still high
   * - hold
     - 0
     - 1
     - 334 ps
     - A = B = 1, the ring holds C = D = 1, the latch finishes and keeps the decision
   * - reset
     - 0
     - 0
     - 1166 ps
     - E = F = 1, C = D = 0, both outputs return to 1

The outputs are valid from the decision until CLKN falls. CLKN must rise before CLK
falls. With a large input one of C and D is still low at the end of evaluation, and the
ring must close from (1, 0) or (0, 1) before B or A rises again. The schematic study
``studies/held_overlap`` (``make -C studies/held_overlap -j8``) ran the ``held`` bench at
all 21 locked corners with the overlap cut from 50 ps to 0, -50, -80 and -120 ps
(negative: CLK falls first). With the hand sizing every decision was held down to
-50 ps, and the first were lost at -80 ps at fs, 125 C, 1.98 V, so the 50 ps overlap leaves
over 100 ps of margin. With the first sizing the margin was 60 ps. The ``held`` bench keeps
this case in sign-off on the extracted netlist (see Sign-off figures).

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
     - evaluate when high, 20 ps edges
   * - CLKN
     - input
     - hold when high, reset when both clocks are low, 20 ps edges
   * - OUTP, OUTM
     - output
     - OUTP low when VINP is the higher input; (1, 1) during reset
   * - VDD, VSS
     - supply
     - 1.8 V nominal

Sizes
-----

The sizing is ``designs/nand2_comparator/sizing.json``, written by ``lapse size``
(``doc/sizing.rst``) in place of the hand sizing of the first block (see Resizing). W is
the total over all fingers, and every size sits on the 5 nm grid with each finger at
least 0.42 um wide. I0 and I1 size their four devices apart (see Input gates sized
apart). In every other gate both nMOS share one size, and so do both pMOS.

.. list-table:: Device sizes (um)
   :header-rows: 1

   * - gates
     - device
     - W / L / fingers
   * - I0, I1
     - clock nMOS (CLK, drain at A)
     - 1.115 / 0.15 / 1
   * - I0, I1
     - input nMOS (VINP, source at VSS)
     - 3.3 / 0.565 / 1
   * - I0, I1
     - clock pMOS
     - 0.78 / 0.15 / 1
   * - I0, I1
     - input pMOS
     - 0.505 / 1.255 / 1
   * - I2, I3
     - nMOS and pMOS
     - 1.985 / 0.15 / 1 and 5.3 / 0.15 / 1
   * - I4, I5
     - nMOS and pMOS
     - 1.005 / 0.15 / 1 and 1.005 / 0.15 / 1
   * - I6, I7
     - nMOS and pMOS
     - 4.92 / 0.15 / 2 and 3 / 0.15 / 2

The clock is split into evaluate 450 ps, overlap 50 ps, hold 334 ps and reset 1166 ps.

Resizing
--------

The first sizing (I0 and I1 at 3 / 0.15 um nMOS and 0.42 / 0.15 um pMOS, every other
device 1 / 0.15 um) met delay and area but missed three rows on the extracted netlist
(``signoff run`` of 2026-12-25 on that sizing): an offset sigma of 14.2 mV over 40
samples, a 1 mV decision that was never correct by the end of hold at sf, -40 C, 1.62 V,
and 0.55 mV of memory at ss, 125 C, 1.62 V.

The offset budget study (``make -C studies/offset_budget -j8``) shifts the threshold of one
device at a time by 20 mV and multiplies the offset that moves by the kit's sigma of that
device. At the first sizing it gave 12.9 mV in all, against 14.9 mV from 40 mismatch
samples of the schematic, and put 8.1 mV on each input nMOS, 2.8 mV on each I2/I3 pMOS on
input A, and 2.3 and 2.1 mV on the two nMOS of each output NAND. The other devices added
less than 0.8 mV each. The pMOS of I2 counts because it is the device that pulls C up
when A falls.

The slow decision at sf, 1.62 V has another cause. With 1 mV at the input A and B fall
within a picosecond of each other, C and D rise together, and the output latch starts
from (1, 1) with both outputs falling. At sf the pMOS is slow and the nMOS fast, so both
outputs settle near 0.8 V, where both devices of each NAND are close to threshold, and
the latch regenerates with a time constant of about 170 ps on the schematic (read from
its waveform). Anything that makes C and D rise faster turns the same time difference
into a larger voltage difference at the latch.

.. list-table:: Attempts (W / L / fingers in um; figures on the extracted netlist unless marked)
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - I2/I3 pMOS 4 / 0.15 / 2, I6/I7 nMOS and pMOS 2 / 0.15
     - schematic: 1 mV decision at sf, -40 C, 1.62 V from 635 to 377 ps, delay at ss,
       -40 C, 1.62 V from 353 to 298 ps, offset sigma 13.0 mV
   * - 2
     - and I0/I1 nMOS 8 / 0.5 / 4
     - schematic: offset sigma 4.6 mV, delay 347 ps, decision 418 ps; extracted: delay
       469 ps, area 286 um2, decision 984 ps at sf, -40 C, 1.62 V
   * - 3
     - and I0/I1 pMOS 1.0 / 0.15
     - offset sigma 4.2 mV (mean plus 3 sigma within 12.7 mV), delay 485 ps, decision
       631 ps, memory 0.02 mV, area 286 um2
   * - 4
     - attempt 3 with I0/I1 nMOS 6 / 0.5 / 2
     - offset sigma 5.1 mV (15.8 mV for the 3 sigma bound), delay 513 ps, decision
       632 ps, memory 0.02 mV, area 240 um2

Every attempt was built from a scratch copy of its sizing and run with ``signoff sim``
(``--schematic`` for schematic figures, ``offset --samples 40`` for the offset) on
2026-12-25. The hand sizing is attempt 3. Its sign-off figures came from the
sign-off run of that design at commit 5d82378.

Attempt 2 decided slowly after a change of sign (984 ps against 366 ps for a repeated
sign at the same corner). Its larger clock device dumps its channel charge onto A and B
when CLK falls, driving them to about -0.5 V, and the 0.42 um pMOS of I0 could not bring
them back to VDD before the next evaluation. The outputs then started 5.6% below VDD and
the last decision pulled the next one. The wider pMOS of attempt 3 completes the reset.
It also fights the input stack in evaluation, which costs some energy. Attempt 4 meets
every row with 60 um2 less area, but with 0.9 mV of margin on the offset sigma against
1.8 mV for attempt 3, and a 40-sample sigma is only known to about 11%.

Growing the input devices in L did not slow the race as it would in a long-channel
process. The minimum-length nMOS has the higher threshold in this kit, and the resized
stack of I0 draws 124.4 uA against 53.6 uA for the first one at ss, -40 C, 1.62 V
(``make -C studies/corner_sections``). The input devices could therefore grow for
matching without losing drive, and the decision row was won by attempt 1's faster C and
D rather than by a slower race.

Two more sizings were tried along the way (I0/I1 nMOS 6 / 0.5 / 2, I2/I3 nMOS 2 um and
pMOS 4 um, I4/I5 2 um, I6/I7 nMOS 3 / 0.2 um and pMOS 2 um, with the I0/I1 pMOS at 0.42
and at 0.6 um). Both met the offset rows with 3.8 mV of sigma, but the first left the
outputs at 98.4% of VDD when CLK rose at sf, -40 C, 1.62 V, and the second missed the
memory row with 0.26 mV at ss, -40 C, 1.62 V.

Input gates sized apart
-----------------------

In the first two sizings both nMOS of I0 and I1 shared one size, and so did both pMOS.
That held every binding row but kept the stretch rows far off. The 5.18 / 0.43 um clock
nMOS put about 60 fF of gate on CLK (61.5 fC through the CLK pin a cycle at tt on the
schematic), and the 0.955 / 0.15 um input pMOS, with its gate at VIN, conducted all
through the evaluate phase (21.8 fJ a decision at tt and 92.7 fJ at ff, 125 C, 1.98 V)
and held A above I2's threshold at Vcm 0.7 V (exploration runs of 2026-12-26, see Stretch
rows). The clock pMOS alone restores A and B in reset, and the clock nMOS only has to
carry the input device's current, so the four devices of I0 and I1 are now sized apart,
still equal between I0 and I1.

The pair cell keeps the interdigitated layout and the mirror about x = 0. Each half has
a clock column outside and an input column at the centre, each device at its own W, L
and finger count with a row for every finger, and the input sources of both halves still
share the centre diffusion. Where a row holds a clock and an input finger they share one
mid (or y) diffusion with one contact. A long input pMOS widens only its own row, and
when it needs the room the clock nMOS column moves out with it, its mid bridged on
diffusion or by a contact of its own and metal1. ``model.area`` follows the generator's
outline, within 0.2% on 90 random sizings drawn on 2026-12-26.

``lapse size`` has four more variables (``doc/sizing.rst``): the clock nMOS width, the
clock pMOS width, and the input pMOS width and length. It weighs the energy and kickback
shortfalls in its cost. The solver and sign-off runs of 2026-12-26 changed the method in
four places:

- With the low common mode in the cost, the solve went to a 0.75 ns evaluate phase, a
  6 um input nMOS and small I2, I4 and I6, where the offset sigma over 40 samples was
  8.1 mV against the model's 5.0 mV, so the vcm_range row is left out of the cost.
- Every sizing run with an input nMOS of 6.86 um or more (three solves and nine
  exploration candidates, leaving out one whose starved clock nMOS gave 125 mV) had 6.35
  to 11.6 mV of offset sigma on the columns, so the input nMOS stays under 6 um.
- A sizing with a 4.32 / 0.59 um input nMOS and an 873 ps reset met every row on the
  schematic, but on the extracted netlist its outputs came back only to 96.8% of VDD at
  ss, -40 C, 1.62 V, its memory was 3.2 mV, and the column step fell under its row at
  ff, 125 C, 1.98 V. The reset phase is now held to at least 1100 ps, the model's reset
  time to 0.1% of VDD is scaled by the layout's delay factor, and the input nMOS keeps
  to the gate area of the 5.18 / 0.43 um device.
- With those, a sizing with a 1144 ps reset met every binding row on the extracted
  netlist but the memory row (0.21 mV at ss, 125 C, 1.62 V, with the lowest output at
  99.80% of VDD at ss, -40 C, 1.62 V). The layout's delay factor on the model's reset
  time moved the next solve to a 1172 ps reset and a wider I6 pMOS, which met it.

The committed sizing took 109 ngspice runs in one round (87 transients and 22 operating
points that check the kit's models) and 332 model evaluations, and met every binding row
with the spec's margin on the schematic, with 4.57 mV of offset sigma over the 40 samples
of the refinement.

Stretch rows
------------

None of the three stretch rows is met. Each was tried three times with the input gates
sized apart, on schematic variants of the comparator through the sign-off benches
(``signoff sim`` on 2026-12-26, candidates named as in the exploration, figures
schematic unless marked; the scratch configuration and decks were not kept in the
repository). The other gates stayed at the sizing committed before this change. The
sign-off run of LAPSE's sizing gives the best figure of each row, which its pending row
carries.

Energy
~~~~~~

Over a cycle at tt the I0/I1 pMOS drew 64.6 fC of the 171 fC from VDD at the sizing
before this change, 12.1 fC of it as crowbar current through the input pMOS while CLK
was high (22 fJ at tt and 93 fJ at ff, 125 C, 1.98 V), and the 8 / 0.5 um clock nMOS took
61.5 fC through CLK. Both go almost to nothing once the input pMOS is weak and the clock
nMOS small. What is left is I2 to I7 and CLKN, about 119 fC at tt and 152 fC at ff, 125 C,
1.98 V on the schematic (215 and 302 fJ) whatever I0 and I1 are, and the extracted
netlist draws 1.26 to 1.39 times the schematic's energy. So 300 fJ at ff, 125 C, 1.98 V
would need I2 to I7 smaller, and I2's pMOS carries the offset and I6 the decision at sf,
-40 C, 1.62 V.

.. list-table:: Attempts, energy per decision (fJ) at tt and ff, 125 C, 1.98 V
   :header-rows: 1

   * - attempt
     - I0/I1 clock nMOS, input nMOS, clock pMOS, input pMOS (W / L um)
     - energy
   * - 1 (plan)
     - 2 / 0.15, 5.18 / 0.43, 0.955 / 0.15, 0.42 / 4
     - 304 and 420
   * - 2 (a4)
     - 1 / 0.15, 10.36 / 0.35, 0.42 / 0.15, 0.42 / 0.5
     - 287 and 408
   * - 3 (b4)
     - 0.6 / 0.15, 15 / 0.35, 0.42 / 0.15, 0.42 / 0.5
     - 287 and 414, with an offset sigma of 125 mV

Kickback
~~~~~~~~

Both CLK edges reach the column through the node under the clock nMOS (mid) and the
input nMOS's gate. When CLK rises, A shares its charge with mid through the clock nMOS
and mid jumps to 0.55 to 0.7 V. When CLK falls, the clock nMOS's gate pulls A and mid
below ground (-0.57 and -0.30 V at tt at the sizing before this change). The first step
grows with the input nMOS's gate-drain capacitance and the second with the clock nMOS,
and the schematic reads about twice the extracted kickback (0.44 to 0.63 times on the
extracted read-out at the sizing before this change). A small clock nMOS removes most of
the falling step, but the rising one stays, because the input nMOS must keep its size
for the offset.

.. list-table:: Attempts, kickback onto the floating column (mV), worst corner run
   :header-rows: 1

   * - attempt
     - I0/I1 as above
     - kickback
   * - 1 (plan)
     - 2 / 0.15, 5.18 / 0.43, 0.955 / 0.15, 0.42 / 4
     - 10.6 to 18.1 over 21 corners, offset sigma 4.76 mV
   * - 2 (s3)
     - 2 / 0.15, 5.18 / 0.15, 0.955 / 0.15, 0.42 / 4
     - 8.5 at ff, 125 C, 1.98 V of 8 corners, but no decision at Vcm 0.7 V and an input
       device of a quarter of the matching area
   * - 3 (b4)
     - 0.6 / 0.15, 15 / 0.35, 0.42 / 0.15, 0.42 / 0.5
     - 10.4 of 8 corners, with an offset sigma of 125 mV, because the clock nMOS starves
       the input device of drain voltage and the race loses its gain

Low common mode
~~~~~~~~~~~~~~~

At -40 C and Vgs = 0.7 V the input nMOS is in weak inversion, 0.49 uA per um at ss and
0.33 uA per um at fs (L = 0.43 um, Vds = 0.3 V), so A falls too slowly to reach I2's
threshold in the evaluate phase even when the input pMOS is too weak to hold it (1.6 nA
at ss for 0.42 / 4 um). The current per um is flat from L = 0.35 um up and falls at
shorter lengths, so width is the only lever, and about 12 to 15 um of input nMOS is
needed at the cold corners. That much input device then needs a clock nMOS of about its
strength to stay in saturation, and the offset on the columns, the kickback and the 1 mV
decisions at 1.1 V at ss, -40 C, 1.62 V all fail.

.. list-table:: Attempts, decision bench at Vcm 0.7 V, worst cycle (ps) at tt and at
   tt, ss, fs, sf and ff at -40 C, 1.62 V
   :header-rows: 1

   * - attempt
     - I0/I1 as above, evaluate and reset (ps)
     - Vcm 0.7 V
     - the rest
   * - 1 (o3)
     - 6 / 0.3, 12 / 0.35, 0.42 / 0.15, 0.42 / 0.5; 600 and 909
     - 342, 719, 828, 850, 620, 514
     - offset sigma 6.66 mV, 1.1 V undecided at ss, -40 C, 1.62 V, kickback 25.2 to
       37.8 mV
   * - 2 (m3)
     - 8 / 0.3, 15 / 0.35, 0.42 / 0.15, 0.42 / 0.5; 600 and 909
     - 337, 716, 794, 801, 619, 509
     - offset sigma 6.74 mV, 1.1 V undecided at ss, -40 C, 1.62 V, kickback 32.5 to
       49.1 mV
   * - 3 (n2)
     - 5 / 0.15, 12 / 0.6, 0.42 / 0.15, 0.42 / 0.5; 600 and 909
     - 271, 478, 681, 561, 434, 344
     - offset sigma 9.59 mV, 1.1 V undecided at ss, -40 C, 1.62 V, kickback 30.5 to
       51.2 mV

With the binding offset row held, the low common mode is out of reach in this topology
at the cold 1.62 V corners.

Supply sweep
------------

The paper's Table I sweeps the supply at Vcm = VDD/2 with a 10 mV input at 10 Hz.
``studies/supply_sweep`` runs the same sweep on the extracted netlist at tt, 27 C, with
10 fF loads, each supply clocked with evaluate, hold and reset phases of three times the
delay that a first, slow run found there (``make -C studies/supply_sweep``, run on
2026-12-26 on the layout of this sizing). A point passes when both signs decide, hold and
reset, and the sweep passes when every point does and the delay falls as the supply
rises.

.. list-table:: Supply sweep, extracted, tt, 27 C, Vcm = VDD/2, 10 mV
   :header-rows: 1

   * - VDD
     - each phase
     - delay
     - energy per decision
     - paper's delay (10 Hz)
     - result
   * - 0.6 V
     - 12.2 us
     - 4.05 us
     - 52.9 fJ
     - 0.61 ns
     - pass
   * - 0.9 V
     - 418 ns
     - 140 ns
     - 120.1 fJ
     - 0.290 ns
     - pass
   * - 1.2 V
     - 18.8 ns
     - 6.25 ns
     - 205.9 fJ
     - 0.201 ns
     - pass
   * - 1.8 V
     - 938 ps
     - 312 ps
     - 518.7 fJ
     - not in Table I
     - pass

Every supply decides, and the delay falls as the supply rises. Before the input gates
were sized apart the 0.6 V point never decided, because the 0.955 / 0.15 um input pMOS,
its gate at 0.3 V, held A at 0.55 V against the stack in weak inversion. Our delays at
the low supplies stay far above the paper's, because the devices are sized for Vcm =
0.9 V at 1.8 V and at Vcm = VDD/2 the input devices sit below their threshold. The
paper's figures are printed, never used as limits.

Layout
------

``layout/nand2_comparator.tcl`` draws the block in Magic from the sizing file
(``make layout``, GDS in ``build/layout``). Every transistor row comes from Magic's sky130
device generator; the gate contacts, local interconnect, metal and taps are drawn by the
generator's own Tcl, and no kit cell is used.

* Each NAND2 is two generator rows, two nMOS fingers in series over two pMOS fingers in
  parallel, with input ``a`` on the left gate column and ``b`` on the right one; a gate
  with nf fingers has nf such rows.
* I0 and I1 are one cell, mirrored about the centre line. The VINP and VINM fingers meet
  in the middle around one shared source diffusion at VSS, each flanked by its CLK finger:
  CLK, VINP | VSS | VINM, CLK in every row.
* The block is one row, I6 I4 I2 [I0 I1] I3 I5 I7, the right half a mirror of the left,
  so VINP and VINM, A and B, C and D see mirrored wiring. The nets run on eight metal2
  tracks over the nMOS rows. E and F, and OUTP and OUTM, cross from one half to the
  other, so each pair swaps tracks in the middle, one net of the pair over a short metal3
  bridge. That bridge is the one break in the mirror symmetry, and a track swap cannot
  avoid it (see Systematic offset).
* VDD and VSS are metal1 rails over tap rows along the top and the bottom. The eight
  ports are labelled in the top cell: the supplies on their metal1 rails, the signals on
  metal2.

With the hand sizing the generator reported a block of 17.94 by 15.85 um (284.3 um2), in
which the four fingers of each input device stacked as four rows and set the height.
With LAPSE's sizing it reports 17.66 by 12.15 um (214.6 um2, ``make`` of 2026-12-25). The generator
stops with exit status 1, and leaves no GDS, on a missing or garbled sizing file or on a
size under the kit minimum (``tests/test_layout.py``).

Systematic offset
-----------------

The schematic balances at 0 mV, but sign-off's extracted netlist has a nominal offset on
ideal sources of -0.05 to -1.12 mV at Vcm 0.9 V and -2.1 to -7.8 mV at 1.1 V over the 21
locked corners, always negative, and worst at the hot 1.62 V corners where the race has
the least gain. The study in ``studies/layout_offset`` (``make -C
studies/layout_offset``) takes the extracted netlist apart one piece at a time. It found
two causes.

* Most of it is CLK in sign-off's netlist. The layout gives each clock gate of I0 and I1
  the same 405 to 727 ohm of poly, contact and li, and Magic's own RC extraction of it is
  mirror-symmetric. Sign-off's netlist folds the branch node of CLK on I0's side into its
  neighbours and hangs CLK's 4 fF of wiring capacitance in four equal pieces, one on I0's
  side and three on I1's, so the clock reaches I1 about 0.8 ps after I0. Shorting CLK's
  wiring resistors took the offset at tt from -0.54 to -0.15 mV at 0.9 V and from -3.56
  to -0.83 mV at 1.1 V.
* The rest is the metal3 bridge of OUTM, which gives OUTM 0.07 fF more than OUTP, mostly
  to E, VINP and VINM in the middle of the block. On Magic's own netlist it leaves -0.05
  to -0.34 mV at 0.9 V and -0.44 to -1.51 mV at 1.1 V. Mirroring maps OUTP onto OUTM, so
  a crossing on the centre line cannot be mirror-symmetric, and crossings away from it
  come in mirror pairs that undo the swap. One crossing at the centre is the best a
  track swap can do, and we keep it.

No layout change came out of the study. The first cause lies in the netlist that
sign-off builds and not in the drawing, and the second has no symmetric form.

The own row ``offset_nominal`` holds the nominal offset at 0.9 V within plus and minus
0.5 mV at every corner. The decision bench bisects it on ideal sources in the run that it
makes for the vcm_range row, and prints it at 0.7 V (where nothing decides, so no figure)
and 1.1 V as well. Magic's own extraction meets the limit at all 21 corners with 0.16 mV to
spare. Sign-off's netlist misses it at 8 corners, so the row stands in
``signoff/pending`` with a ``tool:`` reason, and ``tests/test_layout_offset.py`` holds
Magic's netlist to the limit at tt and at ff, 125 C, 1.62 V in its place.

.. list-table:: 200 mismatch samples at tt, seed 7251
   :header-rows: 1

   * - run
     - mean (mV)
     - sigma (mV)
     - mean minus and plus 3 sigma (mV)
   * - the draw made before the study, as the LAPSE architecture gives it (section
       "Layout"), with ``signoff sim signoff/nand2_comparator.toml offset --samples 200
       --seed 7251``
     - -1.4
     - 4.32
     - -14.4 and 11.6
   * - the same command on 2026-12-26, offset bench on the columns
     - -0.63
     - 4.41
     - -13.86 and 12.60
   * - the same seed on ideal sources (a scratch configuration with the offset bench
       written without the columns, 2026-12-26, not kept in the repository)
     - -0.47
     - 4.76
     - -14.76 and 13.82
   * - the same seed on Magic's own RC netlist, on the columns (the ``signoff sim``
       command of ``make -C studies/layout_offset draw``, run on 2026-12-26 before that
       target was written)
     - -0.15
     - 4.55
     - -13.79 and 13.49

The architecture gives the first draw's mean and sigma only, and the bounds in its line
are worked out from them. It does not name the layout that the draw ran on, and neither
of today's draws of sign-off's netlist comes back to its mean, so that difference is not
explained. The three draws of today run on the layout that the sign-off figures below
come from. On Magic's own netlist the mean is 0.48 mV nearer zero than on sign-off's,
close to the 0.39 mV that the study puts on sign-off's CLK at tt. The figures of this
section so far are from the layout before the input gates were sized apart.

On the layout of the present sizing (``make -C studies/layout_offset``, 2026-12-26) the
offset changed sign but not cause. Sign-off's netlist gives 0.34 and 0.54 mV at 0.9 V at
tt and at ff, 125 C, 1.62 V, and 1.12 and 1.61 mV at 1.1 V. Shorting CLK's wiring
resistance takes it to -0.05 and -0.24 mV, and Magic's own RC netlist gives -0.05 and
-0.15 mV. Of CLK's two wiring branches on each side, 342 ohm to the clock nMOS's gate
and 432 ohm to the clock pMOS's, sign-off's netlist hangs 0.96 fF at the end of the nMOS
branch on I0's side and of the pMOS branch on I1's. Over the 21 corners sign-off reads
0.15 to 0.54 mV, over 0.5 mV at ff, 125 C, 1.62 V only, so the row stays pending with
its ``tool:`` reason.

Sign-off figures
----------------

The figures below come from ``signoff run signoff/nand2_comparator.toml`` on LAPSE's
sizing with the offset held at the hot corners, run on eight cores on 2026-12-27 in the
working tree of the change that committed it, on the comparator's netlist extracted with
resistance and capacitance and the read-out column's extracted with capacitance
(``build/signoff/nand2_comparator/spec/values.csv`` of that run). DRC, LVS and extraction
pass for both cells, every binding row and the column's own rows are met, and the five
faults are caught. It was open only on the pending ``offset_nominal`` row (see
Systematic offset). That run also held the ``offset_sigma_hot`` row at tt_125_1v62,
which CI leaves out for its time. The decision, offset and kickback benches read the
comparator through the two columns (``doc/cim_column.rst``); the other benches drive it
from ideal sources. The sizing before this change is the sign-off run of 2026-12-26 on
LAPSE's sizing with the input gates sized apart.

.. list-table:: Rows judged once
   :header-rows: 1

   * - row
     - figure
     - before the offset was held at the hot corners
     - limit
   * - area
     - 251.88 um2
     - 223.76 um2
     - at most 300
   * - offset_sigma, 40 samples at tt, on the columns
     - 4.53 mV
     - 3.52 mV
     - at most 6
   * - offset_3sigma, mean minus and plus 3 sigma, 40 samples at tt
     - -14.83 and 12.38 mV
     - -10.55 and 10.56 mV
     - within 18
   * - offset_sigma_hot (own row), 200 samples at ff_125_1v62, on the columns
     - 5.89 mV (mean -1.85 mV)
     - 6.63 mV (mean 0.50 mV, over seeds 1 to 200 of the same bench)
     - at most 6
   * - the same at tt_125_1v62 (this run only)
     - 5.46 mV (mean -1.39 mV)
     - 6.07 mV
     - at most 6
   * - memory at tt, ss -40 C 1.62 V, ss 125 C 1.62 V
     - 0.000, 0.006, 0.000 mV
     - 0.000, 0.006, 0.024 mV
     - at most 0.2

The offset is measured at tt (40 samples, the locked rows) and at ff and tt, 125 C,
1.62 V (200 samples each), and it is largest at ff, 125 C, 1.62 V: 5.89 mV, 1.8% under
the limit. Over the same 200 samples there the mean minus 3 sigma is -19.52 mV, past the
18 mV that the 3-sigma row holds at tt. No row holds the 3-sigma bound at that corner,
and it is not met there.

.. list-table:: Extracted netlists at the 21 locked corners, 10 fF loads
   :header-rows: 1

   * - corner
     - delay (ps), at most 600
     - decision on the columns (ps), at most 1000
     - reset (% of VDD), at least 99
     - energy (fJ), stretch 300
     - large decisions lost
     - kickback (mV), stretch 10
     - nominal offset at 0.9 V (mV), 0.5 (pending)
     - vcm_range (ps), stretch 1000
     - column step (% of VDD), 4.79 to 5.49
   * - tt_27_1v80
     - 318.8
     - 405.9
     - 100.00
     - 612.4
     - 0
     - 8.1
     - -0.44
     - 2000
     - 5.12 to 5.15
   * - tt_m40_1v62
     - 363.7
     - 548.9
     - 100.00
     - 468.7
     - 0
     - 7.7
     - -0.34
     - 2000
     - 5.14 to 5.17
   * - tt_m40_1v98
     - 334.5
     - 414.1
     - 100.00
     - 721.7
     - 0
     - 7.3
     - -0.24
     - 2000
     - 5.11 to 5.14
   * - tt_125_1v62
     - 308.5
     - 401.9
     - 100.00
     - 518.4
     - 0
     - 8.8
     - -0.83
     - 2000
     - 5.12 to 5.14
   * - tt_125_1v98
     - 299.2
     - 367.8
     - 100.00
     - 834.2
     - 0
     - 8.7
     - -0.54
     - 2000
     - 5.10 to 5.13
   * - ss_m40_1v62
     - 435.5
     - 800.2
     - 100.00
     - 460.3
     - 0
     - 6.8
     - -0.24
     - 2000
     - 5.28 to 5.31
   * - ss_m40_1v98
     - 396.9
     - 508.6
     - 100.00
     - 698.4
     - 0
     - 6.1
     - -0.15
     - 2000
     - 5.26 to 5.28
   * - ss_125_1v62
     - 357.2
     - 463.7
     - 100.00
     - 504.3
     - 0
     - 7.6
     - -0.63
     - 2000
     - 5.26 to 5.28
   * - ss_125_1v98
     - 339.0
     - 422.8
     - 100.00
     - 797.7
     - 0
     - 7.8
     - -0.44
     - 2000
     - 5.25 to 5.27
   * - ff_m40_1v62
     - 302.5
     - 429.9
     - 100.00
     - 476.0
     - 0
     - 9.1
     - -0.44
     - 2000
     - 4.98 to 5.01
   * - ff_m40_1v98
     - 283.1
     - 338.2
     - 100.00
     - 751.5
     - 0
     - 9.0
     - -0.34
     - 2000
     - 4.94 to 4.98
   * - ff_125_1v62
     - 266.4
     - 347.4
     - 100.00
     - 539.0
     - 0
     - 10.5
     - -1.03
     - 2000
     - 4.95 to 4.98
   * - ff_125_1v98
     - 264.6
     - 324.7
     - 100.00
     - 886.7
     - 0
     - 10.0
     - -0.63
     - 2000
     - 4.93 to 4.96
   * - sf_m40_1v62
     - 327.3
     - 692.0
     - 100.00
     - 470.3
     - 0
     - 8.5
     - -0.44
     - 2000
     - 5.14 to 5.17
   * - sf_m40_1v98
     - 298.8
     - 430.6
     - 100.00
     - 725.4
     - 0
     - 8.1
     - -0.34
     - 2000
     - 5.12 to 5.15
   * - sf_125_1v62
     - 289.4
     - 447.5
     - 100.00
     - 514.6
     - 0
     - 9.7
     - -0.93
     - 2000
     - 5.12 to 5.15
   * - sf_125_1v98
     - 279.0
     - 383.6
     - 100.00
     - 823.9
     - 0
     - 9.2
     - -0.63
     - 2000
     - 5.10 to 5.13
   * - fs_m40_1v62
     - 416.6
     - 440.0
     - 100.00
     - 460.8
     - 0
     - 7.1
     - -0.20
     - 2000
     - 5.14 to 5.17
   * - fs_m40_1v98
     - 384.6
     - 394.6
     - 100.00
     - 709.7
     - 0
     - 6.7
     - -0.15
     - 2000
     - 5.11 to 5.13
   * - fs_125_1v62
     - 333.7
     - 343.2
     - 100.00
     - 520.5
     - 0
     - 7.8
     - -0.63
     - 2000
     - 5.11 to 5.14
   * - fs_125_1v98
     - 325.3
     - 347.7
     - 100.00
     - 842.0
     - 0
     - 8.3
     - -0.44
     - 2000
     - 5.10 to 5.12

.. list-table:: Worst corner of each row, before and after the offset was held at the hot corners
   :header-rows: 1

   * - row
     - after
     - before
     - limit
   * - delay
     - 435.5 ps at ss, -40 C, 1.62 V
     - 431.2 ps at ss, -40 C, 1.62 V
     - 600 ps
   * - decision on the columns
     - 800.2 ps at ss, -40 C, 1.62 V
     - 636.6 ps at sf, -40 C, 1.62 V
     - 1000 ps
   * - offset sigma, measured at tt, tt_125_1v62 and ff_125_1v62
     - 5.89 mV at ff, 125 C, 1.62 V (200 samples)
     - 3.52 mV at tt, the only corner sampled (6.63 mV at ff, 125 C, 1.62 V over 200 samples)
     - 6 mV
   * - offset 3-sigma bound at tt
     - -14.83 and 12.38 mV
     - -10.55 and 10.56 mV
     - 18 mV
   * - area
     - 251.88 um2
     - 223.76 um2
     - 300 um2
   * - reset
     - 99.997% at ss, -40 C, 1.62 V
     - 99.98% at ss, -40 C, 1.62 V
     - 99%
   * - memory
     - 0.006 mV at ss, -40 C, 1.62 V
     - 0.024 mV at ss, 125 C, 1.62 V
     - 0.2 mV
   * - column step
     - 4.93 to 5.31% of VDD
     - 4.82 to 5.27% of VDD
     - 4.79 to 5.49%
   * - energy (stretch)
     - 886.7 fJ at ff, 125 C, 1.98 V (612.4 at tt)
     - 698.3 fJ at ff, 125 C, 1.98 V (510.4 at tt)
     - 300 fJ
   * - kickback (stretch)
     - 10.5 mV at ff, 125 C, 1.62 V, over 10 mV at 1 corner
     - 12.3 mV at ff, 125 C, 1.98 V, over 10 mV at 7 corners
     - 10 mV
   * - vcm_range (stretch)
     - 2000 ps at every corner
     - 2000 ps at every corner
     - 1000 ps

Every binding row is met at every corner where it was run. The least margins are the
offset sigma at ff, 125 C, 1.62 V (1.8%), the decision time (20%) and the area (16%).
The latch devices grew, I6's nMOS from 2.52 to 4.92 um, I2's nMOS from 0.83 to 1.985 um
and I2's pMOS from 4 um in two fingers to 5.3 um in one, because their threshold
mismatch carries most of the offset at 125 C and 1.62 V (the offset budget study,
``studies/offset_budget``). That costs energy, 27% more at its worst corner, and decision
time at ss, -40 C, 1.62 V, where the longer evaluate phase (450 ps) keeps the decisions
after a change of sign. The kickback is over 10 mV at one corner only. At Vcm 0.7 V no
corner decides. The three stretch rows are discussed in Stretch rows.

The ``held`` bench clocks six decisions on inputs 0.45 and 0.9 V apart, both signs, and
counts a cycle as lost unless the outputs are within 10% of the rails just before CLKN
falls. It found no loss at any corner.

The benches first ran at a 1 ps step, which in ngspice also caps the time step. Two
sign-off runs of the first sizing on 2026-12-25, one at 1 ps and one at 5 ps, gave every
delay within 0.5 ps and every energy within 0.4% of each other, at a quarter of the CPU
time, and the benches have run at 5 ps since.
