Read-out column
===============

The comparator reads a 16-row charge-domain compute-in-memory column. Each row is a MIM
capacitor whose bottom plate is driven by an inverter on the row's input, and the top
plates of all 16 form the column node COL. A reset switch ties COL to a reset voltage
VRST while RST is high. Once RST falls, COL floats, and a row whose input changes moves
it by a fixed step. The comparator's VINP is the compute column's COL. VINM is a second,
identical column, the reference column, whose rows hold the reference code and which is
reset and released together with the compute column.

We draw the column ourselves from kit devices (``cap_mim_m3_1``, ``nfet_01v8``,
``pfet_01v8``, ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``). No kit cell is used. The sizes
are hand-chosen and kept in ``designs/cim_column/column.json``. The schematic and symbol
are written from it by ``python -m lapse.render --column`` (template
``templates/cim_column.sch.j2``), and the layout by ``layout/cim_column.tcl`` with
Magic's device generators.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - COL
     - output
     - column node, the top plates of the 16 capacitors; VINP or VINM of the comparator
   * - VRST
     - input
     - reset voltage, the input of the read-out in the benches
   * - RST
     - input
     - high ties COL to VRST; low leaves COL floating
   * - ROW0 to ROW15
     - input
     - row inputs; a high input pulls its bottom plate to VSS
   * - VDD, VSS
     - supply
     - 1.8 V nominal, shared with the comparator

Sizes
-----

.. list-table:: Devices (um)
   :header-rows: 1

   * - device
     - kit device
     - W / L, fingers
     - why
   * - row capacitor, 16
     - ``cap_mim_m3_1``
     - 2.35 / 2.35
     - 12.5 fF each, 200 fF in all (see Column step)
   * - row inverter, 16
     - ``nfet_01v8``, ``pfet_01v8``
     - 1 / 0.15 and 2 / 0.15
     - holds its bottom plate at a rail while the comparator kicks the column
   * - switch nMOS
     - ``nfet_01v8_lvt``
     - 12 / 0.15, 6
     - see below
   * - switch pMOS
     - ``pfet_01v8_lvt``
     - 24 / 0.35, 12
     - 0.35 um is the kit's least L for this device
   * - RSTB inverter
     - ``nfet_01v8``, ``pfet_01v8``
     - 2 / 0.15 and 4 / 0.15, 2
     - drives the switch pMOS gate

The switch must settle COL within the reset phase at a common mode of 0.9 V, the middle
of the supply, where a transmission gate is at its weakest. With regular-threshold
devices it barely conducts at ss, -40 C, 1.62 V. The nMOS sees Vgs = 0.72 V against a
threshold of 0.68 V plus about 0.15 V of body effect, and the pMOS is no better. In
single-switch ngspice runs of 2026-12-26 on the kit's combined library (a 225 fF ideal
load, one device pair, no comparator, not kept in the repository), a 4 / 8 um regular-threshold pair settled with a time constant of about
35 ns at that corner. The lvt pair at 12 / 24 um settled with 230 ps at ss, -40 C,
1.62 V and 55 ps at tt. The pMOS body stays at VDD, not VRST, so that a column pushed
above VRST by a compute step cannot forward-bias its well.

Layout
------

The rows are stacked at a 3.9 um pitch, row 0 at the bottom, with the inverter beside
its capacitor and the switch and its driver at the top. The capacitor pitch is set by
the rule that keeps a MIM 1.34 um from another row's metal3. COL runs on a metal4 strap
over the top plates, away from the row inputs, which leave on metal2 at the left edge.
The VDD rail is doubled on metal2 and the VSS rail on metal3, and the switch devices and
the RSTB inverter have well and substrate taps right beside them (see Extraction). The
cell is 477.4 um2 as sign-off measures it, about 6.1 by 78 um.

Column step
-----------

A row that switches moves its bottom plate by VDD and COL by VDD C_row / C_total, where
C_row is the row's coupling to COL and C_total every capacitance on COL. The kit's model
gives the MIM 2 fF/um2 on (w + 0.15)(l + 0.15), so 2.35 um square is 12.50 fF, 11% less
at the low cap corner (1.78 fF/um2) and 11.5% more at the high one (2.23 fF/um2). The
extracted wiring adds 0.72 fF between COL and each bottom plate, which switches with its
row.

.. list-table:: Capacitance on COL at tt, nominal caps (fF)
   :header-rows: 1

   * - part
     - value
     - from
   * - 16 rows of 12.50 + 0.72
     - 211.5
     - the kit's MIM model; the extracted netlist for the 0.72
   * - comparator input (I0 input nMOS 5.18 / 0.43, input pMOS 0.955 / 0.15, the sizing before the input gates were sized apart)
     - 16.3
     - gate charge per um from ``lapse/kit/sky130_devices.json`` (2.95 and 1.07 fF/um)
   * - comparator wiring on VINP
     - 1.1
     - its extracted netlist
   * - switch drains and overlaps (12 um nMOS, 24 um pMOS)
     - 14.3
     - drain charge per um from the same table, scaled to the diffusion that COL shares
   * - column wiring to VSS, VRST, RST, RSTB, VDD and the row inputs
     - 13.9
     - the extracted netlist
   * - total
     - 257.1
     -

This gives a step of 13.22 / 257.1 = 5.14% of VDD (92.6 mV at 1.8 V) at nominal caps,
5.04% at the low cap corner and 5.23% at the high one. The ``column_step`` row of
``signoff/nand2_comparator.toml`` holds every row's step between 95% of the low figure
and 105% of the high one, 4.79 to 5.49% of VDD, at every corner.

At tt the kickback bench measures 5.09 to 5.11% of VDD on the extracted netlists (the
signoff sim run of commit 675e933), 1% under the hand figure. The step of row 0 is the
smallest, because its plate sits at the end of the COL strap and couples to it less.

The comparator's input nMOS is part of the column's load, so the step follows its gate.
With the input gates sized apart, a 4.32 / 0.59 um input nMOS took the step to 4.67% of
VDD at ff, 125 C, 1.98 V, under the row, and a 3.54 / 0.6 um one to 4.770% (sign-off runs
of 2026-12-26 and 2026-12-27). LAPSE keeps that gate's area to the 3.24 / 0.595 um
device's, which read 4.82% there. At the committed 3.3 / 0.565 um the step is 5.12 to
5.15% at tt and 4.93 to 5.31% over the 21 corners (sign-off run of 2026-12-27).

Extraction
----------

Sign-off extracts the column with capacitance only (``parasitics = "c"``). Its first
rc netlist read the kickback 8 mV higher than the c netlist, and a run with every supply
resistor of the rc netlist set to 0.01 ohm showed why: the switch pMOS had no well tap
of its own, so its body sat kilohms away from VDD. The layout now has a tap ring around
the switch pMOS, taps beside the switch nMOS and the RSTB inverter, and metal2 and metal3
straps on the rails. What is left between the two extractions is the row devices' own
diffusion and contact resistance.

.. list-table:: Kickback bench, rc against c extraction of the column (signoff sim, three corners)
   :header-rows: 1

   * - corner
     - kickback_mV, rc
     - kickback_mV, c
     - step_pct, rc
     - step_pct, c
   * - tt, 27 C, 1.8 V
     - 20.73
     - 19.12
     - 5.087 to 5.113
     - 5.087 to 5.114
   * - ff, 125 C, 1.62 V
     - 20.94
     - 19.73
     - 4.904 to 4.935
     - 4.904 to 4.935
   * - ss, -40 C, 1.62 V
     - 15.57
     - 14.42
     - 5.229 to 5.252
     - 5.234 to 5.257

The rc netlist has 1246 resistors, and one core took 168 s for the three runs against
52 s with c. With rc on every column bench the two-core sign-off would pass the CI
budget, so we take c and note that it reads the kickback 1.2 to 1.6 mV low. The column
step, which is what the column's own row holds, is the same in both.

Sign-off figures
----------------

In the two-core sign-off run of commit 675e933 (SIGNOFF PASS, figures in the design note
of the comparator, section "Sign-off figures") the column passed DRC, LVS (52 devices,
21 ports) and extraction, with 477.4 um2 and 115.1 fF of wiring. Every row's step stayed
between 4.90% of VDD (ff, 125 C, 1.62 V, low caps) and 5.26% (ss corners, high caps),
inside the column_step row's 4.79 to 5.49%. A copy of the column netlist without row 5's
capacitor misses the row at that row's slot (``tests/test_readout.py``, patch
``tests/faults/column_cap_missing.patch``).

The kickback of the comparator onto the compute column was 9.8 mV at ss, -40 C, 1.98 V
and 13.3 to 20.4 mV at the other 20 corners, worst at sf, 125 C, 1.62 V, against the
10 mV stretch limit. At tt it is 19.1 mV, of which the larger part is the fall when CLK
falls at the end of evaluation. The switch itself moves both columns together by -18 to
+71 mV when it opens, which the measurement leaves out by starting 150 ps later.

Crossings of the cap corner against the device corner are in
``studies/crossings/README.md``.
