nand2_comparator slope: delay and decision time at 1, 10 and 100 mV

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/nand2_comparator/nand2_comparator.spice

* options
.option method=gear
.temp 27

* parameters
.param vdd=1.8
.param vcm=0.9
.param cload=10f
* differential inputs, smallest first
.param small=1m
.param middle=10m
.param large=100m

* clock phases, between 50% crossings
.param teval=0.5n
.param tover=50p
.param thold=0.45n
.param treset=1n
.param tedge=20p
.param tper='teval+tover+thold+treset'
.param tstart=treset
* input change, early in the reset before each decision
.param tswap='3*treset/4'
* Cycles 0 to 5 take -small, +small, -middle, +middle, -large, +large, so that each
* measured (positive) decision follows one of the other sign and the same size.
.param t1='tstart+tper'
.param t3='tstart+3*tper'
.param t5='tstart+5*tper'
.param tstop='tstart+6*tper'
.param twindow='teval+tover+thold-tedge'

* sources
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {teval+tover-tedge} {tper})
Vclockn clkn 0 pulse(0 {vdd} {tstart+teval-tedge/2} {tedge} {tedge} {tover+thold-tedge} {tper})
Vdiff diff 0 pwl(0 {-small}
+ {t1-tswap} {-small} {t1-tswap+tedge} {small}
+ {t1+tper-tswap} {small} {t1+tper-tswap+tedge} {-middle}
+ {t3-tswap} {-middle} {t3-tswap+tedge} {middle}
+ {t3+tper-tswap} {middle} {t3+tper-tswap+tedge} {-large}
+ {t5-tswap} {-large} {t5-tswap+tedge} {large}
+ {tstop} {large})
Einp inp cm diff 0 0.5
Einm inm cm diff 0 -0.5
Vcm cm 0 {vcm}

* DUT
xdut inp inm clk clkn outp outm vdd 0 nand2_comparator
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}
* output difference, a probe that loads nothing
Bspread spread 0 v=v(outm)-v(outp)

* measures
.tran 5p {tstop}

* Delay is CLK at VDD/2 to OUTP falling through VDD/2, as in the transient bench; the
* decision time ends when OUTM - OUTP first reaches VDD/2, the end of tlatch in the
* double-tail analysis.
.meas tran tclk1 when v(clk)='vdd/2' rise=1 from='t1-tper/4' to='t1+tper/4'
.meas tran tout1 when v(outp)='vdd/2' fall=1 from='t1' to='t1+twindow'
.meas tran tdec1 when v(spread)='vdd/2' rise=1 from='t1' to='t1+twindow'
.meas tran delay_small_ps param='(tout1-tclk1)/1e-12'
.meas tran decision_small_ps param='(tdec1-tclk1)/1e-12'

.meas tran tclk3 when v(clk)='vdd/2' rise=1 from='t3-tper/4' to='t3+tper/4'
.meas tran tout3 when v(outp)='vdd/2' fall=1 from='t3' to='t3+twindow'
.meas tran tdec3 when v(spread)='vdd/2' rise=1 from='t3' to='t3+twindow'
.meas tran delay_middle_ps param='(tout3-tclk3)/1e-12'
.meas tran decision_middle_ps param='(tdec3-tclk3)/1e-12'

.meas tran tclk5 when v(clk)='vdd/2' rise=1 from='t5-tper/4' to='t5+tper/4'
.meas tran tout5 when v(outp)='vdd/2' fall=1 from='t5' to='t5+twindow'
.meas tran tdec5 when v(spread)='vdd/2' rise=1 from='t5' to='t5+twindow'
.meas tran delay_large_ps param='(tout5-tclk5)/1e-12'
.meas tran decision_large_ps param='(tdec5-tclk5)/1e-12'

* control
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata slope.dat v(clk) v(outp) v(outm)
* Quit here, or batch mode runs the whole transient a second time for the .meas lines.
quit
.endc

.end
