* Stand-in comparator whose outputs never leave VDD
.subckt nand2_comparator vinp vinm clk clkn outp outm vdd vss
Rp outp vdd 1k
Rm outm vdd 1k
.ends
