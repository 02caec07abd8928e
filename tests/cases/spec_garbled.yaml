# A garbled specification: the phases mapping is never closed.
kit: sky130
topology: nand2_comparator
supply: 1.8 V
phases: {evaluate: 0.5 ns, overlap: 50 ps, hold: 0.45 ns
margin: 0.1
