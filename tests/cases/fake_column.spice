* Behavioural stand-in for cim_column, for the tests of the benches' measurements
*
* The switch is a resistor rsw while RST is above VDD/2, each bottom plate an ideal
* inverter of its row input, and the column node carries cextra besides the cells, so a
* row switching moves COL by exactly VDD ccell / (16 ccell + cextra). ccell5 sets row 5's
* capacitor apart, for the case of a missing one. Parameters are set per test case by sed.

.subckt cim_column COL VRST RST ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 VDD VSS
.param ccell=12.5f ccell5=12.5f cextra=40f rsw=100

* reset switch
Bswitch COL VRST i = v(RST) > v(VDD)/2 ? (v(COL) - v(VRST))/rsw : 0
Cextra COL VSS {cextra}

* rows
Bplate0 plate0 VSS v = v(ROW0) > v(VDD)/2 ? 0 : v(VDD)
Ccell0 COL plate0 {ccell}
Bplate1 plate1 VSS v = v(ROW1) > v(VDD)/2 ? 0 : v(VDD)
Ccell1 COL plate1 {ccell}
Bplate2 plate2 VSS v = v(ROW2) > v(VDD)/2 ? 0 : v(VDD)
Ccell2 COL plate2 {ccell}
Bplate3 plate3 VSS v = v(ROW3) > v(VDD)/2 ? 0 : v(VDD)
Ccell3 COL plate3 {ccell}
Bplate4 plate4 VSS v = v(ROW4) > v(VDD)/2 ? 0 : v(VDD)
Ccell4 COL plate4 {ccell}
Bplate5 plate5 VSS v = v(ROW5) > v(VDD)/2 ? 0 : v(VDD)
Ccell5 COL plate5 {ccell5}
Bplate6 plate6 VSS v = v(ROW6) > v(VDD)/2 ? 0 : v(VDD)
Ccell6 COL plate6 {ccell}
Bplate7 plate7 VSS v = v(ROW7) > v(VDD)/2 ? 0 : v(VDD)
Ccell7 COL plate7 {ccell}
Bplate8 plate8 VSS v = v(ROW8) > v(VDD)/2 ? 0 : v(VDD)
Ccell8 COL plate8 {ccell}
Bplate9 plate9 VSS v = v(ROW9) > v(VDD)/2 ? 0 : v(VDD)
Ccell9 COL plate9 {ccell}
Bplate10 plate10 VSS v = v(ROW10) > v(VDD)/2 ? 0 : v(VDD)
Ccell10 COL plate10 {ccell}
Bplate11 plate11 VSS v = v(ROW11) > v(VDD)/2 ? 0 : v(VDD)
Ccell11 COL plate11 {ccell}
Bplate12 plate12 VSS v = v(ROW12) > v(VDD)/2 ? 0 : v(VDD)
Ccell12 COL plate12 {ccell}
Bplate13 plate13 VSS v = v(ROW13) > v(VDD)/2 ? 0 : v(VDD)
Ccell13 COL plate13 {ccell}
Bplate14 plate14 VSS v = v(ROW14) > v(VDD)/2 ? 0 : v(VDD)
Ccell14 COL plate14 {ccell}
Bplate15 plate15 VSS v = v(ROW15) > v(VDD)/2 ? 0 : v(VDD)
Ccell15 COL plate15 {ccell}
.ends
