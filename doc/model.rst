Equation model
==============

LAPSE predicts every row of the specification from equations before it spends a single
comparator simulation. The model is ``lapse/model.py``. Its closed forms are sympy
expressions, turned into numpy functions with ``lambdify``, and the formulas below are
typed from those expressions. ``make model`` prints the prediction of every row at every
locked corner beside the latest ngspice figure of a sign-off run, where one exists.

We follow the delay analysis of the conventional dynamic comparator and the double-tail
comparator (the conference paper on the analysis and design of dynamic comparators,
Section II.A and II.B, after "Analysis and Design of a Low-Voltage Low-Power Double-Tail
Comparator"). There the delay is a discharge time t0, which ends when the latch starts
to regenerate, plus the regeneration time tlatch from the voltage difference dV0 that the
input left at that moment. In the eight-NAND2 comparator the same two parts are found on
other nodes.

Devices
-------

Each transistor follows an alpha-power law that is carried smoothly into weak inversion,

.. math::

   I_D = k \frac{W}{L} F^{\alpha}, \qquad
   F = s \ln\left(1 + e^{(V_{gs} - V_t - \eta (1.8\,\mathrm{V} - V_{ds}) - \gamma V_{sb})/s}\right)

with a drain dependence of the threshold (eta) and a body effect (gamma), and a
square-law shape below saturation. Its constants come from single-device ngspice runs
of ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` with the kit's combined
library, for each process section, at -40, 27 and 125 C and at ten lengths from 0.15
to 4 um (``make characterise``, which writes ``lapse/kit/sky130_devices.json``). The
model interpolates in L between the tabulated lengths. Gate, drain and overlap
capacitances per um of width come from the same runs, as charge over a 1.8 V ramp.

.. list-table:: Constants at tt, 27 C, from the committed table, for the devices that matter most
   :header-rows: 1

   * - device
     - W / L (um)
     - Vt (V)
     - k (uA per square)
     - alpha
     - s (mV)
     - eta
     - gamma
   * - I0 input nMOS
     - 8 / 0.5
     - 0.676
     - 93.1
     - 1.53
     - 63.5
     - 0.007
     - 0.215
   * - I2 pMOS on A
     - 4 / 0.15
     - 0.623
     - 20.2
     - 1.52
     - 91.7
     - 0.121
     - 0.173
   * - I6 bottom nMOS
     - 2 / 0.15
     - 0.713
     - 64.9
     - 1.23
     - 54.9
     - 0.035
     - 0.144

Note that the minimum-length nMOS has the higher threshold, and that the pMOS threshold
rises to about 1 V at L = 0.5 um. The fit is within 3% of the simulated current at
Vgs = 0.9 and 1.8 V for these devices.

Delay
-----

t0 has three parts, one for each node that the race passes through. Each is written as
capacitance times swing over the mean current.

.. math::

   t_0 = \frac{C_A (V_{DD} + V_{ft} - V_{M2})}{I_A} + \frac{C_C V_L}{I_C}
       + \frac{C_{out} V_{sw}}{I_{out}}

.. list-table::
   :header-rows: 1

   * - term
     - node and devices
   * - C_A, I_A, V_M2
     - A falls from VDD to the switching threshold V_M2 of I2 (with E high). The input
       nMOS of I0 pulls, the input pMOS of I0 fights. C_A holds the drains of I0 and the
       gates of I2.
   * - V_ft
     - CLK rising first lifts A through the gate-drain overlap of I0's clock devices
       (0.35 V at tt).
   * - C_C, I_C, V_L
     - C rises from 0 to V_L, the threshold of I6's top nMOS, through I2's pMOS on A,
       against I2's nMOS stack. C_C holds the drains of I2 and the gates of I4 and I6.
   * - C_out, I_out, V_sw
     - Both outputs fall together through the nMOS stacks of I6 and I7 until they meet
       the rising C and D. From there on the cross-coupled bottom nMOS, not the top one,
       sets the current, and regeneration starts. C_out holds the 10 fF load, the drains
       of I6 and the gates of I7.

Two things that the simple form misses are kept in the model. Once A comes within the
clock device's overdrive of the node under it, the clock device leaves saturation, and
its channel and that node follow A. A then carries the clock device's whole gate as
well, 27 fF at 8 / 0.5 um against 10.5 fF of its own, which is why A slows near V_M2.
And each node is driven by the one before it, so the model steps A, C and the outputs
in time, on a fixed 2 ps grid, each with the waveform of the node before it. The mean
currents above are then defined by the times found.

The input sets how much sooner the winning half gets there. With the inputs at
Vcm +/- dV/2, the lead is the difference of the two halves' t0, and the outputs differ by

.. math::

   dV_0 = \min\left(\frac{I_{out}}{C_{out}} t_{lead},\ V_{sw}\right)

when regeneration starts. The latch must then grow this difference to VDD/2:

.. math::

   t_{latch} = \tau \ln\frac{V_{DD}}{2\, dV_0}, \qquad \tau = \frac{C_{reg}}{g_{m,eff}}

C_reg is C_out plus the node between the output NAND's two nMOS, which follows the
output once C is high. g_m,eff is the transconductance of the stack against its bottom
gate, plus that of the pMOS on the other output, less both output conductances. At the
latch's metastable level V_ML it is smallest. The model does not hold tau at V_ML: it
lets it follow the outputs' common level as that falls from the start of regeneration
towards V_ML, and finds the time at which the integral of dt / tau reaches the log term.
For a small input most of the regeneration happens near V_ML, and tlatch tends to the
closed form. A winner that leads by more than the output fall itself simply falls on
alone, and that may decide first.

The decision time is t0 + tlatch, the moment the outputs are VDD/2 apart. The delay row
measures something else, the leading output crossing VDD/2. With the hand sizing
V_ML lies below VDD/2 at every corner (0.81 V at tt), so both outputs cross VDD/2 while
they still fall together, and the delay is the earlier of the decision time and that
crossing of the common level.

Offset
------

Each device of I0 to I3 is referred to the input by its time gain: the shift of its
half's t0 for a threshold shift of that device, over the shift that the input gives.
The model finds the gains by moving each threshold by 5 mV. With 1 mV, a shift well
under one 2 ps step of the race, the input device's own gain came out anywhere from 0.9
to 1.4 as its width moved by 20 nm, and the sizing loop chased that noise. The kit's threshold mismatch
(``lapse/kit/sky130.py``, Pelgrom with the kit's small-geometry factors for the nMOS)
gives each device's sigma, and

.. math::

   \sigma_{os} = \sqrt{2 \sum_{I0, I2} (g_i \sigma_{V_t,i})^2 + \sigma_{res}^2}

where the factor 2 counts I1 and I3. The gates I4 to I7 have no time gain in the model.
Their share is a measured term for each mismatch corner of the specification, in
``designs/nand2_comparator/measured.json``, taken from the offset budget study
(``studies/offset_budget``, the devices of I4 to I7 of both halves added as squares) on
the sizing committed before the offset was held at the hot corners. Most of it is the
nMOS of I6 and I7, whose share grows from 1.17 mV at tt to 3.23 mV at ff, 125 C,
1.62 V, because the input's time gain falls at high overdrive while the latch's
threshold mismatch stays. The file gives each term referred to a 2 / 0.15 um I6 nMOS
(1.39, 3.23 and 3.84 mV at tt_27_1v80, tt_125_1v62 and ff_125_1v62), and sigma_res is
that term scaled by Pelgrom's law to the I6 nMOS being sized (``model.residual_share``).
Without the scaling the solver shrank I6 for free. The typical corner's term stands for
the corners that the file does not name, so ``make model`` understates the offset at
the other hot corners.

Energy, kickback, common mode and area
--------------------------------------

The energy per decision is VDD times the charge of the swinging nodes (A, B, C, D, E, F
and one output, each once), the crowbar of I0's input pMOS against the stack for the
evaluate phase and the overlap, and the gate charge of CLK and CLKN. With the input gates
sized apart, the CLK term is the clock nMOS and clock pMOS of I0 and I1 only
(``model.clock_charges``). At LAPSE's sizing it is 12.5 fC a cycle at tt against 15.4 fC
pushed into the CLK pin in ngspice, and 9.1 against 10.1 fC for CLKN
(``tests/test_prediction.py``, 2026-12-26). The whole energy is 264 fJ against 347 fJ in
ngspice there (-24%, the test allows 25%). Most of the miss is the current through I2 to
I7 while their inputs pass through mid-supply, which the model leaves out.

The kickback is the larger of two steps of the 200 fF column node, one at each CLK edge,
both coupled through the input device from the node above it. When CLK rises, A shares
its charge with that node, which jumps, and the saturated input device couples back its
overlap and about a third of its channel charge. When CLK falls, the clock device, on
with A and the node under it near ground, dumps half of its channel charge and its
overlap charge onto that node and drives it below ground. The input device is then in
its linear region, so half of its channel couples as well, and this step is the larger
one. The low common-mode figure is the decision time at 1 mV about 0.7 V. The discharge
of A to V_M2 at 0.7 V, tt, -40 C, 1.62 V is held against a transient of its own
(``tests/cases/low_common_mode.spice``): within 30% at a trial sizing of 2026-12-26,
and at LAPSE's sizing the model finds no crossing within its 2 ns where ngspice takes
1268 ps, a listed miss, so the model's vcm_range figures at the cold corners are
pessimistic.

The reset time runs from CLKN falling until the output that was low is back at 99% of
VDD. E rises through the CLKN pMOS of I5, C then falls through I2's nMOS stack with A
high, and the low output rises through I6's pMOS on C, each node stepped in time from the
one before it. The sizing holds it inside the reset phase. At ss, -40 C, 1.62 V it is
within 30% of the transient bench's waveform on the committed schematic
(``tests/test_reset_model.py``). It leaves out A and B, which the clock device's channel
charge drives below ground when CLK falls and which the I0 pMOS must restore, so the
decision bench's reset level stays the judge of the reset. The area is the outline
of the generator's one-row block: the pair cell's width from its clock and input columns,
the other six gates side by side, and the height from the tallest pMOS rows and the
deepest nMOS rows of any gate, with the row gaps, rails and taps read off the drawn
cells. Over 90 random sizings of I0 and I1 drawn on 2026-12-26 it was within 0.2% of the
generator's outline (``tests/test_model.py`` holds five of them).

Worked example
--------------

The figures of this section and the next are for the hand sizing that the block was
first signed off with (``tests/cases/sizing_hand.json``), on which the model was built.
At tt, 27 C, 1.8 V with 10 mV at the input and 10 fF loads, it gives
these figures (``lapse.model.timing`` and ``race``):

.. list-table::
   :header-rows: 1

   * - quantity
     - winning half (0.905 V)
     - losing half (0.895 V)
   * - C_A, V_ft, V_M2
     - 10.5 fF, 0.352 V, 0.913 V
     - same
   * - I_A, t_A
     - 150.2 uA, 86.2 ps
     - 139.9 uA, 92.6 ps
   * - C_C, V_L, I_C, t_C
     - 10.0 fF, 0.713 V, 113.5 uA, 62.9 ps
     - 109.7 uA, 65.0 ps
   * - C_out, V_sw, I_out, t_out
     - 18.75 fF, 0.368 V, 152.1 uA, 45.4 ps
     - 0.375 V, 150.0 uA, 46.9 ps
   * - t0
     - 194.5 ps
     - 204.5 ps

The winner leads by 10.0 ps, so dV0 = 152.1 uA / 18.75 fF x 10.0 ps = 81 mV. At
V_ML = 0.810 V, g_m,eff is 0.59 mS and C_reg 21.7 fF, so tau = 36.6 ps there, and the
closed form would give tlatch = 36.6 ps x ln(0.9 / 0.081) = 88 ps. Regeneration starts
higher up, where tau is shorter, and the model finds tlatch = 74.6 ps, a decision time
of 269.1 ps against 283.0 ps in ngspice. The common level of the outputs passes
VDD/2 first, so the predicted delay is 237.0 ps, against 227.7 ps.

The offset at the same point: the input nMOS has a time gain of 1.02, the clock nMOS
-0.15, the input pMOS -0.05, I2's pMOS on A 0.24 and I2's top nMOS -0.03. With the
kit's sigmas (1.90 mV for the 8 / 0.5 um nMOS, 7.56 mV for the 4 / 0.15 um pMOS) and the
residual this gives 4.39 mV, against 4.17 mV over 40 samples of the extracted netlist
in the sign-off run and 4.59 mV on the schematic.

Against ngspice
---------------

``tests/test_prediction.py`` (``make prediction``) runs ``benches/nand2_comparator/slope.spice`` on the
committed schematic netlist with the same model library: one decision at each of 1, 10
and 100 mV, each after one of the other sign. It holds the uncorrected model to the
change of the decision time with the input within 30%, and to the delay at 10 mV within
25%. The figures below are from its run of 2026-12-25 on the hand sizing
(``build/prediction/report.json``).

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - tt, 27 C, 1.8 V: model
     - ngspice
     - error
     - ss, 27 C, 1.62 V: model
     - ngspice
     - error
   * - decision t(1 mV) - t(10 mV)
     - 83.0
     - 107.5
     - -23%
     - 215.0
     - 232.6
     - -8%
   * - decision t(10 mV) - t(100 mV)
     - 80.8
     - 89.2
     - -9%
     - 122.4
     - 120.8
     - +1%
   * - delay at 10 mV
     - 237.0
     - 227.7
     - +4%
     - 335.9
     - 293.4
     - +14%
   * - delay t(1 mV) - t(10 mV)
     - 4.2
     - 13.6
     - -69%
     - 5.3
     - 33.8
     - -84%
   * - delay t(10 mV) - t(100 mV)
     - 48.7
     - 33.1
     - +47%
     - 100.7
     - 45.6
     - +121%

The model follows the decision time, and with it the log term, but not how far the
leading output gets ahead of the common fall before it crosses VDD/2. That case stays in
the test as a listed miss (``miss:test_delay_follows_the_input_as_ngspice``). Without the
log term, the model's decision time moves by 4 ps from 1 to 10 mV at tt instead of
108 ps (the ``tlatch_log`` fault).

The same test shifts the threshold of I2's pMOS on A by 20 mV and bisects the offset with
``benches/nand2_comparator/offset.spice`` at two sizes of I0. The time gain of that device is 0.229 in
the model against 0.293 in ngspice at the hand sizing's I0 (-22%), and 0.174 against
0.181 with the first sizing's I0 of 3 / 0.15 um (-4%), ``build/prediction/gains.json``
of the same run. With the 5 mV step the model gives 0.240 and 0.175 (``make prediction``
on the hand sizing, 2026-12-25).

Limits of the model
-------------------

The model knows the schematic only. Extraction made the delay about 1.4 times longer in
the sign-off run. The same test file holds the energy and the kickback at tt
against one ngspice run each (``build/prediction/side.json``). The energy is 476 fJ in
the model against 598.7 fJ from ``benches/nand2_comparator/transient.spice`` on the schematic (-20%, the
test allows 25%), most of the miss in the supply charge. The kickback onto a floating
200 fF node (``tests/cases/kickback_floating.spice``, VINM ideal) steps by +17.2 mV
at the rising CLK edge and -42.1 mV at the falling one, against +18.8 and -52.2 mV in
the model (the test allows 30%). That node is an ideal capacitor, not the column of
MIM cells that the kickback row will be judged on. The area estimate
(284.4 um2) matches the drawn block at the hand sizing (284.3 um2 from the generator,
285.96 um2 in the sign-off run), and at LAPSE's sizing with the input gates sized apart
it gives 215.1 um2 against 215.3 um2 from the generator (``make`` of 2026-12-26).

Double-tail comparator
----------------------

The double-tail's model is ``lapse/double_tail_model.py`` (``make model-double-tail``).
It uses the same device law, kit constants and Pelgrom coefficients, and takes its
latch term from the NAND2 comparator's model, so that one dropped log term breaks both
(the ``tlatch_log`` and ``tlatch_log_double_tail`` faults).

t0 has two stages, and both are stepped in time on a 1 ps grid from CLK rising, with
fn, fp, tail1, both outputs and tail2 as the state:

- The release: Mtail1 pulls tail1 down, and the input pair discharges fn and fp from
  VDD. It ends when the faster of them has fallen to the release level, where MR1,
  saturated with its output at the latch level, sinks half of Mtail2's current. fn
  starts above VDD, because M3 turns off as CLK rises and leaves half its channel charge
  and its overlap charge on fn (88 mV at tt in the model; with a 0.5 um M3 fn rose 130 mV in
  an ngspice waveform of 2026-12-26 and 46 mV in the model). tail1
  starts where the input pair lifted it from ground through the reset phase.
- The rise: Mtail2 in series with M7 or M8 charges the output that MR1 or MR2 lets go,
  against MR1, MR2, M9 and M10, until the leading output reaches the latch level. That
  is the threshold of M9 and M10, or 95% of the latch's metastable level where that is
  lower. At ss, -40 C, 1.62 V balanced outputs settle at the metastable level (0.756 V)
  under the threshold (0.759 V), and M7 and M8 carry only part of Mtail2's current,
  which a closed form over Mtail2 misses (third round of the review, finding 13).

dV0 is the outputs' difference at the end of the rise, which the fn-fp difference built
through MR1 and MR2. The latch then regenerates as in the NAND2 model, with tau = C_out /
g_m,eff at the latch's metastable level, where both outputs stand at one level, tail2
balances Mtail2 against M7 and M8, and g_m,eff is the transconductance of M9 and of M7
less their output conductances:

.. math::

   t_{latch} = \max\left(\tau \ln\frac{V_{DD}}{2\,dV_0},\ 0\right), \qquad
   t_{decision} = t_{release} + t_{rise} + t_{latch}

The delay ends when the leading output crosses VDD/2. It stands dV0/2 above the
outputs' common level V_C at the end of the rise, and must get VDD/2 - V_C above it, so
the same term is taken with dV0/2 and VDD - 2 V_C in place of dV0 and VDD.

The offset refers the Pelgrom sigma of M1, M3 and MR1 to the input by the output
difference at the latch level that a 5 mV threshold shift leaves, over the one that a
5 mV input leaves, each device standing for its mirror as well. M7 to M10 enter as the
measured residual of ``designs/double_tail/measured.json``. The energy steps the whole
evaluate phase at 10 mV and counts the charge that Mtail2 draws from VDD (the crowbar
through M7, M8, MR1 and MR2, and the charge of tail2 and the outputs), the charge that the
reset puts back on fn, fp and tail1, and both clocks' gate charge. The kickback is the
charge that the input device pulls from the column as it turns on from off: both
overlaps, its drain falling from VDD and its source from tail1's reset level to ground,
and the channel that forms, C_ox W L (Vcm - VT), over the 200 fF column (finding 15). The
reset time steps fn back up through M3 and the high output down through MR1 to 1% of
VDD. The low common mode condition asks for the release within the evaluate phase at
Vcm 0.7 V (finding 14). The area is the sum of the device outlines times 2 for wells,
taps and wiring, a placeholder until a layout exists.

Worked example at tt
~~~~~~~~~~~~~~~~~~~~

The hand sizing at tt, 27 C, 1.8 V, Vcm 0.9 V and 10 mV, with 10 fF on each output
(values printed by the model's functions on 2026-12-26):

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - from
   * - C_f, C_out, C_tail1, C_tail2
     - 7.57, 16.61, 8.89, 2.53 fF
     - M1 and M3 drains and MR1's gate; MR1, M7 and M9 drains, M8 and M10 gates and overlaps, 10 fF load; Mtail1, M1 and M2 diffusions; Mtail2, M7 and M8 diffusions
   * - fn at the start, tail1 at the start
     - 1.888 V, 0.354 V
     - M3's channel and overlap charge; the input pair through a 1 ns reset
   * - release level, latch level
     - 1.026 V, 0.713 V
     - MR1 against half of Mtail2's current; M10's threshold
   * - t_release, t_rise
     - 97.1 ps, 93.4 ps
     - the stepped stages
   * - dV0, V_C
     - 378 mV, 528 mV
     - the outputs at the end of the rise
   * - V_M, g_m,eff, tau
     - 0.882 V, 0.301 mS, 55.2 ps
     - the latch at its metastable level, C_out over g_m,eff
   * - t_latch, decision, delay
     - 47.9 ps, 238.3 ps, 227.9 ps
     - 55.2 ps times ln(0.9 / 0.378); the delay with V_C
   * - energy
     - 196.8 fJ
     - 1.8 V times 65.9 fC through Mtail2, 27.2 fC to restore fn and fp, 3.1 fC for tail1 and 13.1 fC of clock gates
   * - kickback
     - 39.3 mV
     - M1's overlaps (1.97 fF each) over 2.15 V and its channel (17.1 fF) over 0.21 V, on 200 fF
   * - offset sigma
     - 4.69 mV
     - gains -1.01 (M1), 0 (M3) and 0.18 (MR1) on Pelgrom sigmas of 2.28, 15.1 and 9.49 mV, and a 2.32 mV residual

Against ngspice
~~~~~~~~~~~~~~~

``tests/test_prediction_double_tail.py`` (part of ``make prediction``) runs
``tests/cases/double_tail_slope.spice`` on the committed schematic netlist: decisions at
1, 10 and 100 mV, each after one of the other sign, the release and rise at the model's
two levels for the 10 mV decision, and the energy of that cycle. It runs
``tests/cases/double_tail_kickback.spice`` with each input on 200 fF behind a switch that
opens 200 ps before CLK rises. Figures of the run of 2026-12-26 on LAPSE's sizing, model
against ngspice; the ff, 125 C, 1.98 V column is the same comparison run outside the
test:

.. list-table:: Model against ngspice at LAPSE's sizing (ps unless marked)
   :header-rows: 1

   * - figure
     - tt, 27 C, 1.8 V
     - ss, -40 C, 1.62 V
     - ff, 125 C, 1.98 V
   * - decision t(1 mV) - t(10 mV)
     - 126.8 / 154.1, -18%
     - 353.0 / 426.1, -17%
     - 88.8 / 116.9, -24%
   * - decision t(10 mV) - t(100 mV)
     - 98.1 / 139.9, -30%
     - 196.0 / 226.6, -14%
     - 88.1 / 139.4, -37%
   * - delay at 10 mV
     - 241.6 / 275.5, -12%
     - 411.9 / 390.9, +5%
     - 210.5 / 310.1, -32%
   * - release stage
     - 79.2 / 104.3, -24%
     - 88.0 / 106.7, -18%
     - 75.0 / 154.4, -51%
   * - rise stage
     - 128.4 / 132.2, -3%
     - 223.3 / 246.6, -9%
     - 83.5 / 96.8, -14%
   * - energy (fJ)
     - 200.8 / 264.5, -24%
     - 148.5 / 193.4, -23%
     - 267.3 / 377.9, -29%
   * - kickback (mV)
     - 48.4 / 53.9, -10%
     - 38.8 / 44.7, -13%
     - 58.7 / 65.3, -10%

The test holds the decision steps at both corners, the delay at 10 mV, both stages at
ss, -40 C, 1.62 V and the energy and kickback at tt, and every case passes; the step
from 10 to 100 mV at tt is at the edge of its 30%. At the hand sizing the same test gave
+33% for that step at ss, -40 C, 1.62 V (run of 2026-12-26), a listed miss that LAPSE's sizing no longer
shows, and the release stage came out 28% short at all three corners. At ff, 125 C,
1.98 V the model is far faster than ngspice at LAPSE's sizing (-32% on the delay, -51% on
the release): ngspice's release there takes longer than at tt, which the model does not
follow. The energy misses a quarter, most of it in the supply charge after the release.
The offset sigma is 4.69 mV in the model at the hand sizing against 4.36 mV over the 40
mismatch samples of its sign-off run of 2026-12-26 on the schematic; the model's gain of
MR1 is about twice the one that a threshold shift in ngspice gave (0.18 against 0.09, ngspice runs of
2026-12-26 with a 0.5 um M3, not kept in the repository).
