nand2_comparator kickback onto a floating 200 fF input node, one decision at tt

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include comparator.spice

* options
.option method=gear

* parameters
.param vdd=1.8
.param vcm=0.9
.param ccolumn=200f
.param teval=0.5n
.param tover=50p
.param thold=0.45n
.param treset=1n
.param tedge=20p
.param tper='teval+tover+thold+treset'

* sources
* VINP hangs on its column capacitor behind 1 Tohm, floating for the few ns simulated;
* VINM sits 5 mV higher, so that the decision goes one way.
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {treset-tedge/2} {tedge} {tedge} {teval+tover-tedge} {tper})
Vclockn clkn 0 pulse(0 {vdd} {treset+teval-tedge/2} {tedge} {tedge} {tover+thold-tedge} {tper})
Vcm cm 0 {vcm}
Rhold cm inp 1e12
Ccolumn inp 0 {ccolumn}
Vinm inm 0 {vcm+5m}

* DUT
xdut inp inm clk clkn outp outm vdd 0 nand2_comparator
Cloadp outp 0 10f
Cloadm outm 0 10f

* measures
.tran 5p 3n
* CLK rises at 1 ns and falls at 1.55 ns
.meas tran vstart find v(inp) at=0.9n
.meas tran vhigh max v(inp) from=0.9n to=1.5n
.meas tran vlow min v(inp) from=1.5n to=3n
.meas tran rising_mV param='(vhigh-vstart)*1e3'
.meas tran falling_mV param='(vlow-vstart)*1e3'

* control
.control
set num_threads=1
run
quit
.endc

.end
