double_tail first look: three decisions at 10 mV from the reset state

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
.include comparator.spice
.temp TEMP

* options
.option method=gear

* parameters
.param vdd=VDD
.param vcm=VCM
.param vdiff=10m
.param cload=10f
.param thalf=1n
.param tedge=20p
.param tper='2*thalf'
* input change, a quarter into each reset
.param tswap='thalf/4'

* sources
* CLK rises at 1, 3 and 5 ns (50% crossings). The operating point is the reset state.
* The decisions are -10, +10 and -10 mV, so that the last two each follow a decision of
* the other sign, as in normal operation. The test expects exactly this order.
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {thalf-tedge/2} {tedge} {tedge} {thalf-tedge} {tper})
Vclockb clkb 0 pulse({vdd} 0 {thalf-tedge/2} {tedge} {tedge} {thalf-tedge} {tper})
Vinp inp 0 pwl(0 {vcm-vdiff/2}
+ {tper+tswap} {vcm-vdiff/2} {tper+tswap+tedge} {vcm+vdiff/2}
+ {2*tper+tswap} {vcm+vdiff/2} {2*tper+tswap+tedge} {vcm-vdiff/2})
Vinm inm 0 pwl(0 {vcm+vdiff/2}
+ {tper+tswap} {vcm+vdiff/2} {tper+tswap+tedge} {vcm-vdiff/2}
+ {2*tper+tswap} {vcm-vdiff/2} {2*tper+tswap+tedge} {vcm+vdiff/2})

* DUT
xdut inp inm clk clkb outp outm vdd 0 double_tail
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* run past the third CLK fall
.tran 2p 6.2n

* control
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata first_look.dat v(clk) v(outp) v(outm)
quit
.endc

.end
