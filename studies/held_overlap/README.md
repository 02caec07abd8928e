# Held decisions against the clock overlap

A large input leaves one of C and D low at the end of evaluation. When CLKN rises the
ring I2 to I5 must close from (1, 0) or (0, 1) before CLK falls and A and B rise again;
if it does not, C and D can both end low and the outputs reset during the hold phase.
This study asks how much of the 50 ps overlap that closure needs.

`make -C studies/held_overlap -j8` runs `benches/nand2_comparator/held.spice`, the bench that sign-off
runs on the extracted netlist, on the committed schematic netlist at all 21 locked
corners, with the overlap set to 50, 0, -50, -80 and -120 ps (negative: CLK falls before
CLKN rises). The deck of each run is made by `sed` from the bench, and every edit is
checked. Each run clocks six decisions, inputs 0.45 V and 0.9 V apart in both signs, and
counts a cycle as lost unless the outputs are within 10% of the rails 20 ps before CLKN
falls. The table is written to `build/studies/held_overlap/results.md`.

## Results

From `make -C studies/held_overlap -j4` on 2026-12-25 with the committed sizing (105 runs,
3.3 minutes on four jobs). Cycles lost of six; every corner not listed lost none at any
overlap.

| corner | 50 ps | 0 ps | -50 ps | -80 ps | -120 ps |
|---|---|---|---|---|---|
| tt_m40_1v98 | 0 | 0 | 0 | 0 | 4 |
| tt_125_1v98 | 0 | 0 | 0 | 0 | 4 |
| ss_125_1v98 | 0 | 0 | 0 | 0 | 4 |
| ff_m40_1v98 | 0 | 0 | 0 | 0 | 4 |
| ff_125_1v98 | 0 | 0 | 0 | 0 | 6 |
| sf_125_1v98 | 0 | 0 | 0 | 0 | 4 |
| fs_m40_1v98 | 0 | 0 | 0 | 0 | 4 |
| fs_125_1v98 | 0 | 0 | 0 | 4 | 4 |

The ring closes even when CLK falls 50 ps before CLKN rises at every corner, so the
50 ps overlap leaves over 100 ps of margin. Only the 1.98 V corners lose at all. The
likely reason for the larger margin than with the first sizing, read from waveforms and
not run on its own, is that the large clock devices of I0 and I1 drive A and B below
ground when CLK falls, so A and B take longer to rise and the ring has more time.

With the first sizing (input nMOS 3 / 0.15 um, I0/I1 pMOS 0.42 um) the same study, with
overlaps of 50, 0, -10 and -12 ps, lost one cycle of six at -10 ps at ff, 125 C, 1.98 V,
and at -12 ps four there and two at fs, 125 C, 1.98 V; all other corners and overlaps
lost none. That table came out the same with the bench at a 1 ps step; at 10 ps the
cycle lost at -10 ps was missed, which is why the bench keeps 5 ps.
