# Corner sections study

Which device each process section of the kit's combined SPICE library makes fast or
slow. The race of the comparator runs on nMOS discharge, so its slow corners follow the
slow nMOS, whatever the section is called.

`make -C studies/corner_sections -j2` runs `devices.spice` once per section (tt, ss, ff,
sf, fs): one operating point of an nfet_01v8 and a pfet_01v8, each W 1 um and L 0.15 um,
with |Vgs| = |Vds| = 1.8 V at 27 C, reporting the drain current. The table is written to
`build/studies/corner_sections/results.md`.

## Results

From `make -C studies/corner_sections -j2` on 2026-12-25:

| section | nMOS current (uA) | pMOS current (uA) |
|---|---|---|
| tt | 475.6 | 183.3 |
| ss | 410.1 | 157.3 |
| ff | 553.4 | 187.3 |
| sf | 513.8 | 158.9 |
| fs | 437.6 | 207.2 |

In this kit's `fs` section the nMOS is the slow device (8% under tt) and the pMOS the
fast one (13% over tt); `sf` is the reverse. At 27 C the `ff` pMOS is only 2% over tt.

## Input stack

`stack.spice` (run by the same `make`) holds the two nMOS of I0 in series at ss, -40 C,
1.62 V: the top gate at VDD as CLK, the bottom one at 0.9 V as the input, and the drain
at VDD/2. At the first size, 3 / 0.15 um with 2 fingers, the stack draws 53.6 uA; at the
resized 8 / 0.5 um with 4 fingers it draws 124.4 uA, although W/L fell from 20 to 16.
The minimum-length device has the higher threshold in this kit, so growing the input
devices in L does not slow the discharge of A as it would in a long-channel process.
