# Offset budget

Which devices set the comparator's offset. Each run shifts the threshold of one device
by 20 mV and bisects the offset with `benches/nand2_comparator/offset.spice` on the committed schematic
netlist at one corner (20 steps, so the offset is known to well under 1 uV). The offset that
moves, divided by the shift, is the device's sensitivity; times the kit's threshold sigma
of that device (`lapse/kit/sky130.py`) it is the device's share of the input-referred
sigma. The shares add as squares.

The shift is a DC source in series with the gate, made by `sed` on a copy of the netlist,
so a shift d is the gate voltage lowered by d for nMOS and pMOS alike, in the sense of the
models' delvto. Only the left half (I0, I2, I4, I6) is shifted, and I1 once to show that
its sensitivities mirror those of I0; I3, I5 and I7 are counted as mirrors of I2, I4 and I6.

`make -C studies/offset_budget -j8` runs the 21 bisections at tt_27_1v80 and writes
`build/studies/offset_budget/tt_27_1v80/results.md` with `budget.py`; `CORNER=ff_125_1v62`
runs another locked corner. The last line gives the devices of I4 to I7 alone.

## Results

`make -C studies/offset_budget CORNER=... -j4` on 2026-12-27. Each corner runs the bench
at that process section of the combined library, temperature and supply, with nominal
resistors and capacitors. On the sizing before the offset was held at the hot corners
(I0 clock nMOS 1.76 / 0.15 um, input nMOS 3.24 / 0.595 um, I2 pMOS 4 / 0.15 um in two
fingers, I6 nMOS 2.52 / 0.15 um) the devices' shares grew from tt to 125 C, 1.62 V, and
most on the fast process:

| share at the input (mV) | tt_27_1v80 | tt_125_1v62 | ff_125_1v62 |
|---|---|---|---|
| I0 input nMOS (each) | 2.34 | 2.36 | 2.40 |
| I0 clock nMOS (each) | 0.22 | 0.88 | 0.90 |
| I2 pMOS on A (each) | 1.37 | 2.17 | 2.29 |
| I2 top nMOS (each) | 0.44 | 0.60 | 0.88 |
| I6 top nMOS (each) | 0.68 | 1.52 | 1.84 |
| I6 bottom nMOS (each) | 0.47 | 1.15 | 1.32 |
| all 32 devices | 4.08 | 5.51 | 5.98 |
| I4 to I7 | 1.17 | 2.72 | 3.23 |

The input device's own sensitivity hardly moves, so the growth is the latch devices'
time shifts referred through an input whose time gain falls at high overdrive. The I4 to
I7 row, referred to a 2 / 0.15 um I6 nMOS, is the equation model's measured residual
(`designs/nand2_comparator/measured.json`). On the committed sizing, which holds the
offset at the hot corners, the same study gives 3.83 mV at tt_27_1v80 and 5.30 mV at
ff_125_1v62, where the shares are 2.51 mV for each input nMOS, 1.80 mV for each clock
nMOS (1.115 / 0.15 um), 1.69 mV for each I2 pMOS on A (5.3 / 0.15 um), 0.64 mV for each
I2 top nMOS and 0.91 and 0.59 mV for each I6 nMOS (4.92 / 0.15 um in two fingers).
Sign-off's 200 samples of the extracted netlist read 5.89 mV at ff_125_1v62.

The table below is from `make -C studies/offset_budget -j4` on 2026-12-25 with the sizing
committed then, at tt. Devices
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
