nand2_comparator discharge of A at a low common mode, one long evaluate phase

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
.include comparator.spice
.temp TEMP

* options
.option method=gear

* parameters
.param vdd=VDD
.param vcm=0.7
.param vdiff=1m

* sources
* CLK rises at 1 ns and stays high for 6 ns; CLKN stays low, so E and F stay high.
Vsupply vdd 0 {vdd}
Vclock clk 0 pwl(0 0 0.99n 0 1.01n {vdd})
Vclockn clkn 0 0
Vinp inp 0 {vcm+vdiff/2}
Vinm inm 0 {vcm-vdiff/2}

* DUT
xdut inp inm clk clkn outp outm vdd 0 nand2_comparator
Cloadp outp 0 10f
Cloadm outm 0 10f

* measures
* A falls to I2's switching threshold, which the test writes in from the model
.tran 5p 7n
.meas tran tclk when v(clk)='vdd/2' rise=1
.meas tran ta when v(xdut.a)=THRESHOLD fall=1 from=1n
.meas tran ta_ps param='(ta-tclk)/1e-12'

* control
.control
set num_threads=1
run
quit
.endc

.end
