Design review
=============

This table follows the findings of the design review of the LAPSE plan, which was made
from the plan and the requirements before any design work, and adds the findings of our
own runs and of the second review of the plan. Each row gives the failing case, its
severity, the fix or the reason for none, and the check that covers it. Figures are from
the sign-off run of the committed design named in the design note of the comparator,
section "Sign-off figures", unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The reset leaves a memory of the last decision: with a short reset the losing
       output is still below VDD when CLK rises, and alternating 1 mV inputs repeat the
       first decision.
     - high
     - C and D drive the top nMOS of I6 and I7, so the stack nodes are grounded in
       reset, and the clock is split into evaluate 0.5 ns, overlap 50 ps, hold 0.45 ns and
       reset 1.0 ns. The resize added a second cause: the large clock device of I0 and I1
       drives A and B below ground when CLK falls, and the I0/I1 pMOS went from 0.42 to
       1.0 um so that they recover in time (design note, section "Resizing", attempts 2
       and 3).
     - ``reset`` row (outputs within 1% of VDD when CLK rises, 21 corners), ``memory``
       row (offsets bisected after a high and a low decision agree within 0.2 mV at tt
       and ss, 1.62 V, -40 and 125 C), ``decision`` row with the ++--+--+ pattern at all
       21 corners; the memory bench's own tests in ``tests/test_bench_measurements.py``
   * - 2
     - The planned sizes give about twice the offset limit, and widening I0 and I1 alone
       cannot fix it.
     - high
     - Hand resize in three recorded attempts: input nMOS 8 / 0.5 um, I2/I3 pMOS
       4 / 0.15 um, I6/I7 2 / 0.15 um. The equation model refers the threshold mismatch
       of I0 to I3 to the input by its time gains (design note "Equation model").
     - ``offset_sigma`` and ``offset_3sigma`` rows over 40 samples at tt on the extracted
       netlist; ``studies/offset_budget`` for the per-device budget; the bisection
       compared with a slow ramp in ``tests/test_second_measurements.py``; the time gain
       of I2's pMOS against a threshold-shift run at two I0 sizes in
       ``tests/test_prediction.py``
   * - 3
     - The CI budget counted a third of the runs.
     - high
     - The benches run at a 5 ps step, which cut the CPU time of the first two benches
       to a quarter; bisection alters the input inside one ngspice run; the A-B short is
       caught by LVS.
     - the timed runs on 8 and on 2 cores in the README, section "CI time"
   * - 4
     - An I0-halved fault that also halves the 0.42 um pMOS stops every sample with a
       model error instead of failing a row, and a narrow bisection range clamps the
       samples.
     - high
     - The fault halves I0's nMOS only, in the layout generator, and the offset bench
       bisects over plus and minus 400 mV and stops with an error outside it.
     - the ``i0_halved`` fault, which must fail ``spec:offset_3sigma``; the offset
       bench's range tests in ``tests/test_bench_measurements.py``
   * - 5
     - A fitted correction factor can hide a dropped log term of tlatch.
     - high
     - The prediction test holds the uncorrected model to the change of the decision time
       from 1 to 10 mV and from 10 to 100 mV, within 30% of ngspice, at tt and at ss,
       27 C, 1.62 V. ``lapse size`` checks every sizing it keeps with ngspice at all 21
       corners, so a correction factor picks no sizing alone.
     - ``tests/test_prediction.py``, and the ``tlatch_log`` fault, which drops the log
       term and must fail that test; ``tests/test_refine.py`` for the refinement, which
       runs its mismatch samples only once every corner meets
   * - 6
     - Real source and clock loads are measured nowhere: kickback on the 200 fF column
       and the charge of the clock pins.
     - medium
     - ``energy_fJ`` counts the charge through CLK and CLKN. The column and the kickback
       bench are not built yet.
     - the transient bench's energy test in ``tests/test_transient_bench.py``;
       ``plan:stretch_kickback`` and ``plan:cim_column`` in ``signoff/pending``
   * - 7
     - A trip point below 0.7 V does not make Vcm 0.7 V work.
     - medium
     - None yet. At Vcm 0.7 V no small input decides at any corner: A never falls far
       enough within evaluation. The row is a stretch row and stays open. The equation
       model judges the condition the plan asks for (A reaches I2's threshold within
       evaluation at Vcm 0.7 V), and with the committed sizing it finds that A never
       gets there, as the decision bench does.
     - ``resolve_vcm_ps`` of the decision bench at all 21 corners (``vcm_range`` row);
       ``plan:stretch_vcm_range`` in ``signoff/pending``
   * - 8
     - A large input leaves one of C and D low at the end of evaluation, so the hold
       ring could lose a decision already made (second review, case 1).
     - none found
     - None needed. The ring closes from (1, 0) and (0, 1) with the 50 ps overlap at
       every corner. In schematic runs the first decision was lost only when CLK fell
       10 ps before CLKN rose with the first sizing, and 80 ps before with the committed
       one (``studies/held_overlap``).
     - ``held_large`` row (six decisions 0.45 and 0.9 V apart, both signs, 21 corners);
       ``tests/test_held_bench.py``
   * - 9
     - With 1 mV at the input the output latch regenerates slowly at sf, 1.62 V, where
       the pMOS is slow and the nMOS fast: with the first sizing the decision was never
       correct by the end of hold at sf, -40 C, 1.62 V after extraction.
     - high
     - I2/I3 pMOS 4 um and I6/I7 2 um, so that C and D rise faster into the latch and
       the latch drives its load harder (design note, section "Resizing", attempt 1).
     - ``decision`` row at all 21 corners
   * - 10
     - The kit's fs section makes the nMOS slow and the pMOS fast, and sf the reverse,
       so a check of only "fast nMOS" corners by name would miss the slow race.
     - low
     - None needed; every row runs at all five sections.
     - ``studies/corner_sections``
   * - 11
     - An ngspice transient step of 1 ps also caps the time step and quadrupled the CPU
       time of the benches.
     - medium
     - The benches run at 5 ps; delay and energy moved by at most 0.5 ps and 0.4% over
       21 corners, and the held-overlap study gave the same lost cycles as at 1 ps.
     - the two timed sign-off runs in the design note, section "Sign-off figures"
   * - 12
     - A floating column on VINP against an ideal VINM moves the offset by about
       -14 mV, which breaks the offset_3sigma row (second review round, finding 8).
     - high
     - VINM is read through a reference column of the same cells, reset and released
       with the compute column (``doc/cim_column.rst``). The decision, offset and
       kickback benches read the comparator through both columns. At tt the nominal
       offset moved from -0.54 mV on ideal sources to -0.63 mV on the columns, and
       three mismatch samples by 1.17, 0.20 and 0.00 mV (``tests/test_readout.py``
       on the extracted netlists, run on 2026-12-26 at commit 675e933), so the offset bench runs on the columns. The kickback itself
       stayed over its 10 mV stretch limit (9.8 to 20.4 mV over the 21 corners). With the
       input gates sized apart it is 7.1 to 12.3 mV, still over 10 mV at 7 corners
       (design note, section "Stretch rows").
     - ``kickback`` and ``column_step`` rows at all 21 corners, ``decision`` row on the
       columns at all 21 corners, ``offset_sigma`` and ``offset_3sigma`` rows on the
       columns; ``tests/test_readout.py`` with its listed miss;
       ``tests/test_kickback_bench.py``
   * - 13
     - The CI budget does not hold the column benches and the double-tail (second review
       round, finding 9).
     - high
     - The columns are used only by the decision bench at Vcm 0.9 V, the offset bench
       and the kickback bench. The column is extracted with capacitance only, which
       made its benches 3.2 times faster than rc (design note of the column, section
       "Extraction"). The vcm_range part of the decision bench skips the pattern at
       1.1 V once 0.7 V scores the full period (it still bisects the offset there for the
       datasheet), and the CLK swap fault is judged on held_large. Each
       column bench was timed on one core before it was committed.
     - the README's CI-time table, with the two-core runs of commits 675e933 (sign-off, 1518 s) and ed3a4e3
       (whole ``.ci/run`` on a clean clone, 2060 s)
   * - 14
     - The extracted comparator has a systematic offset that the symmetric schematic
       lacks, -0.34 to -2.88 mV at Vcm 0.9 V on the columns and up to -21.1 mV at 1.1 V in
       the record of the CI run of 2026-12-25, and the metal3 crossings do not explain it (second review
       round, finding 10).
     - medium
     - Found by ``studies/layout_offset``. Most of it is CLK in sign-off's extracted
       netlist, which hangs 1 fF of CLK's wiring capacitance on I0's side against 3 fF on
       I1's, where Magic's own extraction of the layout is mirror-symmetric. The rest,
       -0.05 to -0.34 mV at 0.9 V on Magic's netlist, is the metal3 bridge of OUTM, which
       a track swap cannot avoid. No layout change was made (design note, section
       "Systematic offset"). On ideal sources sign-off's netlist gave -0.05 to -1.12 mV at
       0.9 V, over the 0.5 mV limit at 8 of 21 corners, so the row is pending with a
       ``tool:`` reason. On the layout with the input gates sized apart it reads 0.15 to
       0.54 mV, over the limit at ff, 125 C, 1.62 V only, with the same cause on CLK.
     - ``offset_nominal`` row at all 21 corners (pending); ``tests/test_layout_offset.py``
       on Magic's netlist at tt and ff, 125 C, 1.62 V; the bench's cases in
       ``tests/test_bench_measurements.py``
   * - 15
     - At Vcm 0.7 V and the 500 MHz split no corner decides. With the input pMOS at
       0.42 / 4 um and a 2 / 0.15 um clock nMOS tt decided, but not ss or fs at -40 C and
       1.62 V (second review round, finding 11).
     - low
     - The four devices of I0 and I1 are sized apart by LAPSE (design note, section
       "Input gates sized apart"). At -40 C the input nMOS at Vgs 0.7 V is in weak
       inversion, and a decision at the cold 1.62 V corners needs 12 to 15 um of input
       device, which breaks the offset on the columns and the 1 mV decisions at 1.1 V.
       Three attempts are recorded in the design note, section "Stretch rows", and the
       row stays on the pending list with its best figure. The model's discharge of A at
       0.7 V finds no crossing within 2 ns at LAPSE's sizing where ngspice takes 1268 ps,
       a listed miss.
     - ``vcm_range`` row at all 21 corners (pending); ``tests/test_prediction.py``,
       ``test_discharge_of_a_at_low_common_mode_within_30_percent`` (listed miss)
   * - 16
     - In the paper's supply sweep at 0.6 V, Vcm = 0.3 V, the comparator never decided
       within 10 us phases: the 0.955 / 0.15 um input pMOS held A at 0.55 V against the
       nMOS stack in weak inversion (second review round, checked case of the sweep).
     - medium
     - The input pMOS is sized apart from the clock pMOS and made weak (0.54 / 2.46 um).
       The 0.6 V point then decides, holds and resets with a 4.05 us delay, and the
       delay falls from 0.6 to 1.8 V.
     - ``make -C studies/supply_sweep`` (extracted, tt, run of 2026-12-26, Sweep PASS);
       the judge's cases in ``tests/test_supply_sweep.py`` and its comparison with
       sign-off's transient bench at 1.8 V
   * - 17
     - At ss, -40 C, 1.62 V the double-tail's VTHN plus |VTHP| is above the supply, so M7
       and M8 pass little of Mtail2's current as the outputs near VTHN, and a closed form
       of t0 over Mtail2's current came out several times short (third review round,
       finding 13).
     - high
     - The double-tail's model steps both stages of t0 in time, the outputs through
       Mtail2 in series with M7 or M8 against MR1, MR2, M9 and M10, and ends the rise at
       the threshold of M9 and M10 or under the latch's metastable level where that is
       lower. At LAPSE's sizing the rise stage is within 9% of ngspice at tt and ss,
       -40 C, 1.62 V (``make prediction`` of 2026-12-26; model document, section
       "Double-tail comparator").
     - ``tests/test_prediction_double_tail.py``: the decision steps at tt and ss, -40 C,
       1.62 V, the delay at 10 mV, and each stage of t0 against the waveform at ss,
       -40 C, 1.62 V
   * - 18
     - The double-tail's first stage, fn falling until MR1 lets its output go, sets the
       low common mode limit and was left out of a t0 of the second stage alone (third
       review round, finding 14).
     - high
     - The release is stepped through the input pair and Mtail1 at each corner and
       common mode, with tail1 lifted through the reset and fn lifted by M3 as CLK rises.
       At Vcm 0.7 V the model has LAPSE's sizing release at tt, -40 C, 1.62 V with 162 ps
       of the evaluate phase left, and not at ss or fs, -40 C, 1.62 V (model run of
       2026-12-26). The release stage is 18 to 51% short against ngspice at the three
       corners compared (``make prediction`` of 2026-12-26 and the same comparison at ff,
       125 C, 1.98 V), and the vcm_range row finds no decision at seven -40 C corners,
       tt_m40_1v62 among them (sign-off run of 2026-12-26 on the schematic).
     - ``tests/test_double_tail_model.py`` (the low common mode condition on both sides
       of the evaluate phase); the release stage in ``tests/test_prediction_double_tail.py``;
       the vcm_range row of ``signoff/double_tail.toml`` on the schematic
   * - 19
     - The double-tail's input device turns on from off each decision, so its overlap and
       channel charge kick the column several times harder than the gate-drain term alone
       (third review round, finding 15).
     - medium
     - The model counts both overlaps over the drain's and the source's fall and the
       channel that forms, C_ox W L (Vcm - VT). At LAPSE's sizing it gives 48.4 mV at tt
       on 200 fF against 53.9 mV in ngspice (-10%, ``make prediction`` of 2026-12-26);
       the 10 mV stretch row is not expected to be met by the double-tail.
     - ``tests/test_prediction_double_tail.py``, the kickback at tt against
       ``tests/cases/double_tail_kickback.spice`` within 30%
   * - 20
     - Minor findings of the third review round: the specification reader refused a zero
       overlap or hold, both designs wrote their decks to one bench folder although the
       decks carry the block's name, the double-tail's model had no energy or area, the
       double-tail's valid window ends when CLK falls, and the layout factors belong to
       one kit and topology.
     - low
     - The reader takes the phases that the topology names, each design writes its
       benches to ``benches/NAME/``, the double-tail's model predicts energy (with the
       crowbar through Mtail2, M7, M8, MR1 and MR2) and area, and its configuration and
       design note say that its decision row is held until CLK falls. The layout factors
       are still read by corner name, not looked up by process, temperature and supply.
     - ``tests/test_spec.py`` (a phase the topology lacks, a missing one, phases off the
       period); ``tests/test_topologies.py``; ``tests/test_double_tail_benches.py``;
       the double-tail's energy in ``tests/test_prediction_double_tail.py``
   * - 21
     - The double-tail adds its own ``lapse size``, its tests and its bench runs to CI,
       whose two-core run then stood at 34.3 minutes of the 50-minute target (third
       review round, finding 16).
     - medium
     - The whole ``.ci/run`` with both configurations was timed on two cores before it
       landed: 42.1 minutes of wall time and 4297 s of CPU on a clean clone of commit
       dff9454, a wall-to-CPU ratio of 1.18. The double-tail is signed off on its
       schematic, 128 s of the run, so no bench had to be made cheaper. Its layout will
       need the budget taken again.
     - the README's section "CI time"
   * - 22
     - The offset was sampled at tt only, and at ff, 125 C, 1.62 V it read 6.63 mV over
       200 samples.
     - high
     - ``lapse size`` samples the hot, low-supply corners too.
     - the own row ``offset_sigma_hot`` (200 samples); ``tests/test_refine.py``
   * - 23
     - The notes did not say that the offset needs fast clock edges, and gave tt as the
       double-tail's offset corner although only tt was sampled.
     - low
     - Both notes now say so.
     - the design notes
