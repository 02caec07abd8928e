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
four parts, and the benches drive both clocks from sources with 20 ps edges. The split
is sized with the gates by ``lapse size`` (``doc/sizing.rst``) and written into
``sizing.json`` and the benches. The hand sizing ran 500, 50, 450 and 1000 ps.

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
     - 376 ps
     - A and B discharge, C and D rise, the output latch starts to regenerate
   * - overlap
     - 1
     - 1
     - 50 ps
     - the ring closes while C and D are still high
   * - hold
     - 0
     - 1
     - 441 ps
     - A = B = 1, the ring holds C = D = 1, the latch finishes and keeps the decision
   * - reset
     - 0
     - 0
     - 1133 ps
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

The sizing is ``designs/nand2_comparator/sizing.json``, written by ``lapse size``
(``doc/sizing.rst``) in place of the hand sizing of the first block (see Resizing). W is
the total over all fingers, and every size sits on the 5 nm grid with each finger at
least 0.42 um wide. Both nMOS of a gate share one size, and so do both pMOS, so the clock
device of I0 and I1 is as large as the input device.

.. list-table:: Device sizes (um)
   :header-rows: 1

   * - gates
     - nMOS W / L / fingers
     - pMOS W / L / fingers
   * - I0, I1
     - 5.18 / 0.43 / 2
     - 0.955 / 0.15 / 1
   * - I2, I3
     - 0.86 / 0.15 / 1
     - 3.68 / 0.15 / 2
   * - I4, I5
     - 0.77 / 0.15 / 1
     - 0.77 / 0.15 / 1
   * - I6, I7
     - 1.57 / 0.15 / 1
     - 1.54 / 0.15 / 1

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
close to the 0.39 mV that the study puts on sign-off's CLK at tt.

Sign-off figures
----------------

The figures below come from ``signoff run signoff/nand2_comparator.toml`` on LAPSE's
sizing at commit 675e933, run on two cores on 2026-12-26 (``taskset -c 0,1``), on the
comparator's netlist extracted with resistance and capacitance and the read-out
column's extracted with capacitance (``build/signoff/nand2_comparator/spec/values.csv``
of that run). It ended in SIGNOFF PASS: DRC, LVS and extraction pass for both cells,
every binding row and the column's own row are met, and the four faults are caught.
The decision, offset and kickback benches read the comparator through the two columns
(``doc/cim_column.rst``); the other benches drive it from ideal sources. The decision
times on ideal sources beside them are from the sign-off run of 2026-12-25 on the same
comparator layout, before the decision bench moved onto the columns.

.. list-table:: Rows judged once
   :header-rows: 1

   * - row
     - figure
     - hand sizing
     - limit
   * - area
     - 216.16 um2
     - 285.96 um2
     - at most 300
   * - offset_sigma, 40 samples at tt, on the columns
     - 4.07 mV (4.42 mV on ideal sources, 2026-12-25)
     - 4.17 mV
     - at most 6
   * - offset_3sigma, mean minus and plus 3 sigma, on the columns
     - -12.33 and 12.09 mV (mean -0.12 mV; -12.92 and 13.58 mV on ideal sources)
     - -12.67 and 12.33 mV
     - within 18
   * - memory at tt, ss -40 C 1.62 V, ss 125 C 1.62 V
     - 0.000, 0.012, 0.024 mV
     - 0.000, 0.012, 0.024 mV
     - at most 0.2

.. list-table:: Extracted netlists at the 21 locked corners, Vcm 0.9 V, 10 fF loads
   :header-rows: 1

   * - corner
     - delay (ps), at most 600
     - decision on the columns (ps), at most 1000
     - decision on ideal sources (ps), 2026-12-25
     - reset (% of VDD), at least 99
     - energy (fJ), stretch 300
     - large decisions lost
     - kickback (mV), stretch 10
     - column step (% of VDD), 4.79 to 5.49
   * - tt_27_1v80
     - 343.0
     - 373.7
     - 445.6
     - 100.00
     - 566.5
     - 0
     - 19.1
     - 5.09 to 5.11
   * - tt_m40_1v62
     - 394.0
     - 411.4
     - 441.3
     - 99.99
     - 440.3
     - 0
     - 17.9
     - 5.09 to 5.11
   * - tt_m40_1v98
     - 362.0
     - 361.0
     - 442.6
     - 100.00
     - 654.3
     - 0
     - 13.8
     - 5.09 to 5.12
   * - tt_125_1v62
     - 352.5
     - 387.3
     - 405.7
     - 99.99
     - 482.6
     - 0
     - 19.1
     - 5.08 to 5.10
   * - tt_125_1v98
     - 344.2
     - 374.8
     - 365.6
     - 100.00
     - 738.4
     - 0
     - 16.6
     - 5.09 to 5.12
   * - ss_m40_1v62
     - 488.1
     - 546.8
     - 559.7
     - 99.93
     - 422.7
     - 0
     - 14.4
     - 5.23 to 5.26
   * - ss_m40_1v98
     - 440.8
     - 473.0
     - 468.0
     - 100.00
     - 620.3
     - 0
     - 9.8
     - 5.24 to 5.26
   * - ss_125_1v62
     - 413.8
     - 431.2
     - 469.3
     - 99.97
     - 464.7
     - 0
     - 18.3
     - 5.23 to 5.25
   * - ss_125_1v98
     - 398.0
     - 450.5
     - 421.9
     - 100.00
     - 699.1
     - 0
     - 13.3
     - 5.24 to 5.26
   * - ff_m40_1v62
     - 321.6
     - 311.9
     - 357.9
     - 100.00
     - 453.4
     - 0
     - 19.0
     - 4.91 to 4.94
   * - ff_m40_1v98
     - 302.3
     - 350.2
     - 373.5
     - 100.00
     - 693.6
     - 0
     - 19.3
     - 4.92 to 4.95
   * - ff_125_1v62
     - 304.8
     - 309.7
     - 345.7
     - 100.00
     - 503.9
     - 0
     - 19.7
     - 4.90 to 4.93
   * - ff_125_1v98
     - 299.3
     - 345.4
     - 368.6
     - 100.00
     - 789.5
     - 0
     - 19.9
     - 4.92 to 4.95
   * - sf_m40_1v62
     - 360.0
     - 619.3
     - 632.0
     - 99.95
     - 450.2
     - 0
     - 18.8
     - 5.09 to 5.12
   * - sf_m40_1v98
     - 318.4
     - 455.0
     - 453.0
     - 100.00
     - 686.4
     - 0
     - 18.7
     - 5.10 to 5.12
   * - sf_125_1v62
     - 327.4
     - 498.9
     - 507.9
     - 99.99
     - 486.1
     - 0
     - 20.4
     - 5.08 to 5.11
   * - sf_125_1v98
     - 311.6
     - 431.6
     - 447.5
     - 100.00
     - 761.3
     - 0
     - 20.0
     - 5.09 to 5.12
   * - fs_m40_1v62
     - 439.8
     - 438.0
     - 517.7
     - 100.00
     - 414.9
     - 0
     - 16.5
     - 5.09 to 5.11
   * - fs_m40_1v98
     - 446.9
     - 372.4
     - 476.7
     - 100.00
     - 612.7
     - 0
     - 10.3
     - 5.09 to 5.12
   * - fs_125_1v62
     - 389.1
     - 471.4
     - 492.0
     - 100.00
     - 467.9
     - 0
     - 18.0
     - 5.08 to 5.10
   * - fs_125_1v98
     - 398.7
     - 329.9
     - 432.8
     - 100.00
     - 716.1
     - 0
     - 13.5
     - 5.09 to 5.12

The delay row is met at every corner, with 112 ps to spare at ss, -40 C, 1.62 V
(488.1 ps), and the decision row on the columns with 381 ps to spare at sf, -40 C,
1.62 V (619.3 ps, against 632.0 ps on ideal sources), where the output latch regenerates
slowest (see Resizing). The columns make the decision faster at 17 of the 21 corners and
up to 29 ps slower at the other four (tt, ss and sf at 1.98 V). The switches move both
columns together by -18 to +71 mV when they open (the kickback bench's release_mV), so
the race runs at a common mode a little away from 0.9 V. The kickback misses its 10 mV stretch limit at 20 of the 21 corners
(9.8 to 20.4 mV), and the column step stays between 4.90 and 5.26% of VDD. The fs corners are slow for
the race because in the kit's fs section the nMOS is the slow device (437.6 against
475.6 uA at tt for W 1 um, L 0.15 um, from ``make -C studies/corner_sections``). On the
schematic with the combined library, ``lapse size`` found 221.8 to 340.7 ps of delay and
269.2 to 432.4 ps of decision time. Its estimate of the extracted figures, the schematic
figure times the hand layout's ratio at each corner (``doc/sizing.rst``), came within -6
and +4% of the delays above and within -10 and +4% of the decision times.

Against the hand sizing, the rows moved as follows. LAPSE makes the energy at its worst
corner plus the area as small as the binding rows allow, and the input device is where
both go. It shrank from 8 / 0.5 um in four fingers to 5.18 / 0.43 um in two, so the
block lost two finger rows in height (15.85 to 12.15 um) and the area fell by 24%, and
the clock device's gate area on CLK fell to 56% of the hand sizing's. The offset sigma rose by 0.25 mV to 4.42 mV, inside the
bound of 5.06 mV that LAPSE holds for a 40-sample row (``doc/sizing.rst``). The delay
and decision rows stayed within 3 ps of the hand sizing at their worst corners. The stretch row energy fell by about a quarter, from 547.6 to 1056.9 fJ to 414.9
to 789.5 fJ, and is still missed at every corner. The reset phase grew from 1000 to
1133 ps, and the lowest output at CLK rising was 99.93% of VDD.

At Vcm 0.7 V a small input never fires the race, so ``resolve_vcm_ps`` is the full
2000 ps at every corner, as with the hand sizing. The crowbar of I0 and I1 (their VIN
pMOS, gated at Vcm, against the nMOS stack for the whole evaluate phase) and the low
common mode belong to the input gates sized apart.

The ``held`` bench clocks six decisions on inputs 0.45 and 0.9 V apart, both signs, and
counts a cycle as lost unless the outputs are within 10% of the rails just before CLKN
falls. It found no loss at any corner.

The benches first ran at a 1 ps step, which in ngspice also caps the time step. Two
sign-off runs of the first sizing on 2026-12-25, one at 1 ps and one at 5 ps, gave every
delay within 0.5 ps and every energy within 0.4% of each other, at a quarter of the CPU
time, and the benches have run at 5 ps since.
