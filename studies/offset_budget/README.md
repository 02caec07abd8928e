# Offset budget

Which devices set the comparator's offset. Each run shifts the threshold of one device
by 20 mV and bisects the offset with `benches/nand2_comparator/offset.spice` on the committed schematic
netlist at tt (20 steps, so the offset is known to well under 1 uV). The offset that
moves, divided by the shift, is the device's sensitivity; times the kit's threshold sigma
of that device (`lapse/kit/sky130.py`) it is the device's share of the input-referred
sigma. The shares add as squares.

The shift is a DC source in series with the gate, made by `sed` on a copy of the netlist,
so a shift d is the gate voltage lowered by d for nMOS and pMOS alike, in the sense of the
models' delvto. Only the left half (I0, I2, I4, I6) is shifted, and I1 once to show that
its sensitivities mirror those of I0; I3, I5 and I7 are counted as mirrors of I2, I4 and I6.

`make -C studies/offset_budget -j8` runs the 21 bisections and writes
`build/studies/offset_budget/results.md` with `budget.py`.

## Results

From `make -C studies/offset_budget -j4` on 2026-12-25 with the committed sizing. Devices
whose share is under 0.1 mV are left out here; the full table is in the output.

| device | input | W / L (um) | kit sigma (mV) | sensitivity | share at the input (mV) |
|---|---|---|---|---|---|
| I0 bottom nMOS | VINP | 8 / 0.5 | 1.90 | +0.956 | 1.81 |
| I0 top nMOS | CLK | 8 / 0.5 | 1.90 | -0.116 | 0.22 |
| I0 pMOS | VINP | 1 / 0.15 | 15.12 | +0.044 | 0.67 |
| I2 pMOS | A | 4 / 0.15 | 7.56 | -0.293 | 2.22 |
| I2 top nMOS | A | 1 / 0.15 | 20.41 | -0.031 | 0.64 |
| I6 top nMOS | C | 2 / 0.15 | 11.21 | +0.090 | 1.01 |
| I6 bottom nMOS | OUTM | 2 / 0.15 | 11.21 | +0.062 | 0.70 |

The root sum of squares over all 32 devices is 4.61 mV, against 4.59 mV from 40 mismatch
samples of the same schematic (`signoff sim signoff/nand2_comparator.toml offset
--schematic --samples 40`). The pMOS of I2 and I3, which pull C and D up when A and B
fall, now count for more than the input pair.

With the first sizing the same study (at commit 9f168a2) gave 12.92 mV in all, with 8.07 mV on each input
nMOS (3 / 0.15 um), 2.81 mV on each I2/I3 pMOS on A (1 / 0.15 um), and 2.34 and 2.09 mV
on the two nMOS of each output NAND (1 / 0.15 um), against 14.9 mV from 40 samples.
