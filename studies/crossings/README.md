# Crossings of passives against transistors

The column's MIM capacitors follow the kit's cap corner, so with the column in the
read-out a fast device corner with high caps, or a slow one with low caps, is no longer
the same as the locked corner of its process. We run the kickback bench, the shortest
bench on the two columns, at two such crossings and at the two locked corners they
cross. `crossings.toml` is the project's sign-off configuration with the two crossing
corners added.

    make -C studies/crossings

writes `build/studies/crossings/table.md`, and each run's log under
`build/studies/crossings/spec/kickback/`. The run below was made on 2026-12-26 at commit
675e933, on the extracted netlists, on four cores.

| corner | process, R and C | kickback_mV | step_pct, least to greatest | release_mV |
|---|---|---|---|---|
| ff_125_1v62 | ff, low (locked) | 19.73 | 4.904 to 4.935 | 69.5 to 71.0 |
| ff_125_1v62_rc_high | ff, high | 17.67 | 5.245 to 5.268 | 52.2 to 53.4 |
| ss_m40_1v62 | ss, high (locked) | 14.42 | 5.234 to 5.257 | 3.0 to 3.8 |
| ss_m40_1v62_rc_low | ss, low | 16.14 | 4.894 to 4.925 | 3.8 to 4.3 |

Both decisions of every run came out with the right sign (the bench fails a run
otherwise), and every row's step stays inside the column_step row's 4.79 to 5.49% of
VDD. The step follows the cap corner, as the hand figure does, and the crossings sit at
the ends of the range that the locked corners span. The kickback misses its 10 mV
stretch limit here as it does at every locked corner, and the crossings are neither the
best nor the worst of it. Nothing failed that the locked corners do not already show, so
no row was added.

`release_mV` is how far the column moved when its switch opened, before the comparator
fires. It is common to both columns, so it moves the comparator's common mode and not
its input. At ff, 125 C it lifts the columns by about 70 mV.
