# Systematic offset of the extracted comparator

The schematic is mirror-symmetric and balances at 0 mV, but the netlist that sign-off
extracts from the layout does not. Its nominal offset on ideal sources is always
negative, from -0.05 to -1.12 mV at Vcm 0.9 V and from -2.1 to -7.8 mV at 1.1 V over the
21 locked corners. This study asks where that comes from. We start from sign-off's
extracted netlist, make one piece of it symmetric at a time, and bisect the nominal
offset again.

```
make -C studies/layout_offset          # the variants at tt and ff_125_1v62, and the symmetry report
make -C studies/layout_offset corners  # Magic's own extraction at all 21 corners
```

The first target runs `signoff extract` on the built layout (run `make` first), writes
each variant with `variants.py`, and runs the decision bench on it with `signoff sim` on
the configuration `study.toml`, which holds the variant as the comparator's extracted
netlist. With no common mode given, the bench bisects the offset on ideal sources at 0.9,
0.7 and 1.1 V (plus and minus 400 mV in 13 steps, about 0.1 mV of resolution), so the
study uses the same measurement as the `offset_nominal` row. At 0.7 V nothing decides
and no offset is printed. The table goes to `build/studies/layout_offset/results.md`, and
`symmetry.py` writes the differences between mirrored nets and the capacitance on each
piece of CLK to `symmetry.md` beside it.

## Results

From the runs of 2026-12-26 on the committed layout (the sizing of commit 6f9c54a),
nominal offset in mV at ff, 125 C, 1.62 V, the worst corner of the decision logs, and at
tt:

| variant | what is made symmetric | tt, 0.9 V | tt, 1.1 V | ff_125_1v62, 0.9 V | ff_125_1v62, 1.1 V |
|---|---|---|---|---|---|
| `as_extracted` | nothing, sign-off's netlist | -0.54 | -3.56 | -1.12 | -7.76 |
| `clkn_wiring_r_shorted` | CLKN's wiring resistors shorted | -0.54 | -3.56 | -1.12 | -7.76 |
| `clk_wiring_r_shorted` | CLK's wiring resistors shorted | -0.15 | -0.83 | -0.34 | -1.42 |
| `wiring_r_shorted` | every wiring resistor shorted | -0.05 | -0.34 | -0.15 | -0.73 |
| `lumped_ef_mirrored` | every resistor shorted, E and F capacitors set to their mirror mean | -0.05 | -0.15 | -0.05 | -0.24 |
| `lumped_out_mirrored` | every resistor shorted, OUTP and OUTM capacitors set to their mirror mean | 0.05 | 0.05 | 0.05 | 0.05 |
| `lumped_caps_mirrored` | every resistor shorted, every capacitor set to its mirror mean | 0.00 | 0.00 | 0.00 | 0.00 |
| `magic_rc` | Magic's own RC netlist of the same layout, from sign-off's run folder | -0.15 | -0.73 | -0.34 | -1.51 |

A figure of plus or minus 0.05 mV is a balanced comparator within the bisection's
resolution. The devices were not varied on their own, because `symmetry.py` finds every
device with a mirror image of the same size and the same diffusion figures, and the
last line shows that devices and capacitors alone, made symmetric, leave no offset.

There are two causes.

1. **CLK in sign-off's netlist.** Shorting CLK's resistors removes three quarters of the
   offset at 0.9 V and four fifths of it at 1.1 V. CLK reaches each clock gate of I0 and
   I1 through 405 to 727 ohm of poly, contact and li, the same on both sides, but
   sign-off hangs CLK's 4 fF of wiring capacitance in four equal pieces of 1 fF on its
   resistor network: one at the gate of one I0 clock finger, and three on I1's side (at
   both I1 clock fingers and at the branch node that feeds them). On I0's side it has
   folded the branch node into its neighbours. Magic's own RC netlist of the same layout,
   which sign-off leaves in its run folder, has both branch nodes, mirror-image resistors
   (224.8, 180.7, 401.7 and 321.7 ohm on each side) and mirror-image node capacitances.
   The clock therefore reaches I1 about 0.8 ps later than I0 in sign-off's netlist
   (Elmore delays of the network: 0.41 ps at I0's clock gates, 1.04 and 1.36 ps at
   I1's), A starts to fall first, and the comparator favours VINP. This is an artefact of
   the extracted netlist and not of the layout.
2. **The metal3 bridge of OUTM.** With the resistors shorted, what is left comes from the
   capacitors of OUTP and OUTM, and only from those (E and F stay high through
   evaluation, so their bridge does not matter). OUTM climbs onto metal3 where the pair
   swaps tracks, and carries 0.07 fF more than OUTP, mostly to E, VINP and VINM near
   the middle of the block. This part is real, and Magic's own extraction shows it:
   -0.05 to -0.34 mV at 0.9 V and -0.44 to -1.51 mV at 1.1 V over the 21 corners (the
   `signoff sim` command of `make corners`, run on 2026-12-26 before that target was
   written).

The bridge cannot be drawn away. Mirroring maps OUTP onto OUTM, so a crossing on the
centre line would have to put each net over the other, and crossings off the centre come
in mirror pairs. A track swap therefore always has one crossing that breaks the mirror,
and one of the two nets is the upper one there. We keep the single crossing at the
centre, which gives each net half its length on each track.

Over the 21 corners, sign-off's netlist (the sign-off run of 2026-12-26 on this layout)
and Magic's own give these nominal offsets in mV:

| corner | sign-off, 0.9 V | sign-off, 1.1 V | Magic, 0.9 V | Magic, 1.1 V |
|---|---|---|---|---|
| tt_27_1v80 | -0.54 | -3.56 | -0.15 | -0.73 |
| tt_m40_1v62 | -0.34 | -3.56 | -0.05 | -0.63 |
| tt_m40_1v98 | -0.24 | -2.69 | -0.05 | -0.54 |
| tt_125_1v62 | -0.93 | -6.30 | -0.24 | -1.32 |
| tt_125_1v98 | -0.34 | -3.47 | -0.15 | -0.83 |
| ss_m40_1v62 | -0.24 | -2.73 | -0.05 | -0.54 |
| ss_m40_1v98 | -0.24 | -2.10 | -0.05 | -0.44 |
| ss_125_1v62 | -0.63 | -5.13 | -0.24 | -1.12 |
| ss_125_1v98 | -0.24 | -2.98 | -0.15 | -0.83 |
| ff_m40_1v62 | -0.54 | -4.74 | -0.15 | -0.73 |
| ff_m40_1v98 | -0.34 | -3.37 | -0.15 | -0.63 |
| ff_125_1v62 | -1.12 | -7.76 | -0.34 | -1.51 |
| ff_125_1v98 | -0.44 | -4.05 | -0.15 | -0.93 |
| sf_m40_1v62 | -0.44 | -4.35 | -0.15 | -0.73 |
| sf_m40_1v98 | -0.44 | -2.98 | -0.15 | -0.63 |
| sf_125_1v62 | -1.12 | -7.28 | -0.34 | -1.51 |
| sf_125_1v98 | -0.54 | -3.86 | -0.24 | -0.93 |
| fs_m40_1v62 | -0.24 | -2.98 | -0.05 | -0.54 |
| fs_m40_1v98 | -0.15 | -2.29 | -0.05 | -0.44 |
| fs_125_1v62 | -0.63 | -5.32 | -0.24 | -1.12 |
| fs_125_1v98 | -0.05 | -3.08 | -0.05 | -0.83 |

The hot corners at 1.62 V are the worst, where the race has the least gain. The
`offset_nominal` row holds 0.5 mV at 0.9 V, which Magic's extraction meets at every
corner with 0.16 mV to spare. Sign-off's netlist misses it at 8 corners, so the row is
listed in `signoff/pending` with a reason that starts with `tool:`, and
`tests/test_layout_offset.py` holds Magic's netlist to the same 0.5 mV at tt and at
ff, 125 C, 1.62 V in its place.
