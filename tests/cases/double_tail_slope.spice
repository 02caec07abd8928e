double_tail slope: delay and decision time at 1, 10 and 100 mV, and the 10 mV decision in detail

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
.include comparator.spice
.temp TEMP

* options
.option method=gear

* parameters
.param vdd=VDD
.param vcm=VCM
.param vrelease=RELEASE
.param vlatch=LATCH
.param cload=10f
* differential inputs, smallest first
.param small=1m
.param middle=10m
.param large=100m

* clock, 500 MHz
.param thalf=1n
.param tedge=20p
.param tper='2*thalf'
.param tstart=thalf
* input change, a quarter into the reset before each decision
.param tswap='3*thalf/4'
* Cycles 0 to 5 take -small, +small, -middle, +middle, -large, +large, so that each
* measured (positive) decision follows one of the other sign and the same size.
.param t1='tstart+tper'
.param t3='tstart+3*tper'
.param t5='tstart+5*tper'
.param tstop='tstart+6*tper'
* windows open at the foot of the CLK edge and close as CLK falls
.param tfoot='tedge/2'

* sources
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {thalf-tedge} {tper})
Vclockb clkb 0 pulse({vdd} 0 {tstart-tedge/2} {tedge} {tedge} {thalf-tedge} {tper})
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
xdut inp inm clk clkb outp outm vdd 0 double_tail
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

.tran 2p {tstop}

* Every measured decision is positive, so OUTP is the output that rises. Both outputs
* climb together before they part (OUTM reaches 0.75 V at 1 mV, tt), so a wrong decision
* could still pass the OUTP crossing. The decision time therefore follows OUTP - OUTM,
* which reaches half the supply only when OUTP wins, and stays failed otherwise.
.meas tran tclk1 when v(clk)='vdd/2' rise=1 from='t1-tper/4' to='t1+tper/4'
.meas tran tout1 when v(outp)='vdd/2' rise=1 from='t1-tfoot' to='t1+thalf'
.meas tran tdec1 when par('v(outp)-v(outm)')='vdd/2' rise=1 from='t1-tfoot' to='t1+thalf'
.meas tran delay_1mv_ps param='(tout1-tclk1)/1e-12'
.meas tran decision_1mv_ps param='(tdec1-tclk1)/1e-12'

.meas tran tclk3 when v(clk)='vdd/2' rise=1 from='t3-tper/4' to='t3+tper/4'
.meas tran tout3 when v(outp)='vdd/2' rise=1 from='t3-tfoot' to='t3+thalf'
.meas tran tdec3 when par('v(outp)-v(outm)')='vdd/2' rise=1 from='t3-tfoot' to='t3+thalf'
.meas tran delay_10mv_ps param='(tout3-tclk3)/1e-12'
.meas tran decision_10mv_ps param='(tdec3-tclk3)/1e-12'

.meas tran tclk5 when v(clk)='vdd/2' rise=1 from='t5-tper/4' to='t5+tper/4'
.meas tran tout5 when v(outp)='vdd/2' rise=1 from='t5-tfoot' to='t5+thalf'
.meas tran tdec5 when par('v(outp)-v(outm)')='vdd/2' rise=1 from='t5-tfoot' to='t5+thalf'
.meas tran delay_100mv_ps param='(tout5-tclk5)/1e-12'
.meas tran decision_100mv_ps param='(tdec5-tclk5)/1e-12'

* phases of the +10 mV decision
.meas tran tfn when v(xdut.fn)='vrelease' fall=1 from='t3-tfoot' to='t3+thalf'
.meas tran tlatch when v(outp)='vlatch' rise=1 from='t3-tfoot' to='t3+thalf'
.meas tran dv_latch find par('v(outp)-v(outm)') when v(outp)='vlatch' rise=1 from='t3-tfoot' to='t3+thalf'
.meas tran release_ps param='(tfn-tclk3)/1e-12'
.meas tran latch_ps param='(tlatch-tclk3)/1e-12'
.meas tran dv_latch_mv param='dv_latch/1e-3'

* charge over the +10 mV decision's period
* The window runs from the foot of its CLK edge to the foot of the next, so that both
* clock edges of the period fall inside it. Clock charge counts only the current pushed
* into the pin, because a clock driver draws from its supply only while it pulls high.
.meas tran qsupply integ i(Vsupply) from='t3-tfoot' to='t3+tper-tfoot'
.meas tran qclock integ par('max(-i(Vclock), 0)') from='t3-tfoot' to='t3+tper-tfoot'
.meas tran qclockb integ par('max(-i(Vclockb), 0)') from='t3-tfoot' to='t3+tper-tfoot'
.meas tran energy_fj param='vdd*(qclock+qclockb-qsupply)/1e-15'

* control
.control
set num_threads=1
run
* Quit here, or batch mode runs the whole transient a second time for the .meas lines.
quit
.endc

.end
