double_tail kickback: disturbance of a 200 fF floating input over a decision of each sign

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
.param cinput=200f

* clock, 500 MHz
.param thalf=1n
.param tedge=20p
.param tper='2*thalf'
* A first, negative decision is thrown away. In the operating point tail1 sits near
* 0.7 V, where a 1 ns reset leaves it near 0.3 V (tt), and the first kick would come out
* about 8 mV larger. The measured decisions are positive at t0 and negative at t1.
.param tlead=thalf
.param t0='tlead+tper'
.param t1='tlead+2*tper'
.param tstop='t1+thalf+thalf/2'

* Each input's switch opens topen before CLK rises and closes one edge after CLK falls.
* The input level is read tquiet after the switch opens.
.param topen=200p
.param tquiet=150p
.param trise=300p
* precharge levels change a quarter into the reset, while the switches are closed
.param tswap0='t0-3*thalf/4'
.param tswap1='t1-3*thalf/4'

* sources
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {tlead-tedge/2} {tedge} {tedge} {thalf-tedge} {tper})
Vclockb clkb 0 pulse({vdd} 0 {tlead-tedge/2} {tedge} {tedge} {thalf-tedge} {tper})
Vsample sample 0 pwl(0 1
+ {tlead-topen-tedge/2} 1 {tlead-topen+tedge/2} 0
+ {tlead+thalf+tedge/2} 0 {tlead+thalf+3*tedge/2} 1
+ {t0-topen-tedge/2} 1 {t0-topen+tedge/2} 0
+ {t0+thalf+tedge/2} 0 {t0+thalf+3*tedge/2} 1
+ {t1-topen-tedge/2} 1 {t1-topen+tedge/2} 0
+ {t1+thalf+tedge/2} 0 {t1+thalf+3*tedge/2} 1)
Vlevelp levelp 0 pwl(0 {vcm-vdiff/2}
+ {tswap0} {vcm-vdiff/2} {tswap0+tedge} {vcm+vdiff/2}
+ {tswap1} {vcm+vdiff/2} {tswap1+tedge} {vcm-vdiff/2})
Vlevelm levelm 0 pwl(0 {vcm+vdiff/2}
+ {tswap0} {vcm+vdiff/2} {tswap0+tedge} {vcm-vdiff/2}
+ {tswap1} {vcm-vdiff/2} {tswap1+tedge} {vcm+vdiff/2})

* input capacitors and their switches
Sinp levelp inp sample 0 precharge
Sinm levelm inm sample 0 precharge
.model precharge sw vt=0.5 vh=0 ron=1 roff=1e12
Cinp inp 0 {cinput}
Cinm inm 0 {cinput}

* DUT
xdut inp inm clk clkb outp outm vdd 0 double_tail
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

.tran 2p {tstop}

* sign check
* OUTP - OUTM reaches half the supply only when OUTP wins, so a wrong decision leaves
* its time failed.
.meas tran tclk0 when v(clk)='vdd/2' rise=1 from='t0-tper/4' to='t0+tper/4'
.meas tran tclk1 when v(clk)='vdd/2' rise=1 from='t1-tper/4' to='t1+tper/4'
.meas tran tdec0 when par('v(outp)-v(outm)')='vdd/2' rise=1 from='t0' to='t0+thalf'
.meas tran tdec1 when par('v(outm)-v(outp)')='vdd/2' rise=1 from='t1' to='t1+thalf'
.meas tran decision_pos_ps param='(tdec0-tclk0)/1e-12'
.meas tran decision_neg_ps param='(tdec1-tclk1)/1e-12'

* excursion of VINP
* The figure covers every disturbance of the floating VINP from tquiet after its switch
* opens until CLK falls: the step as CLK rises (tail1 pulled down under the input gate,
* and the clock edge) and the drift as fn and fp discharge under it. The switch is ideal,
* so its opening injects no charge. The kick as fn and fp precharge again is left out,
* because it comes after CLK falls and the switch closes over it.
.meas tran level0 find v(inp) at='t0-topen+tquiet'
.meas tran high0 max v(inp) from='t0-topen+tquiet' to='t0+thalf'
.meas tran low0 min v(inp) from='t0-topen+tquiet' to='t0+thalf'
.meas tran risehigh0 max v(inp) from='t0' to='t0+trise'
.meas tran riselow0 min v(inp) from='t0' to='t0+trise'

.meas tran level1 find v(inp) at='t1-topen+tquiet'
.meas tran high1 max v(inp) from='t1-topen+tquiet' to='t1+thalf'
.meas tran low1 min v(inp) from='t1-topen+tquiet' to='t1+thalf'
.meas tran risehigh1 max v(inp) from='t1' to='t1+trise'
.meas tran riselow1 min v(inp) from='t1' to='t1+trise'

* largest over both decisions
* The rise figure keeps its sign. It is whichever of the highest and lowest excursion in
* the first trise after CLK rises is larger.
.meas tran kick0 param='max(high0-level0, level0-low0)'
.meas tran kick1 param='max(high1-level1, level1-low1)'
.meas tran kickback_mv param='1e3*max(kick0, kick1)'
.meas tran rise0 param='risehigh0-level0 > level0-riselow0 ? risehigh0-level0 : riselow0-level0'
.meas tran rise1 param='risehigh1-level1 > level1-riselow1 ? risehigh1-level1 : riselow1-level1'
.meas tran kickback_rise_mv param='1e3*(abs(rise0) > abs(rise1) ? rise0 : rise1)'

* control
.control
set num_threads=1
run
* Quit here, or batch mode runs the whole transient a second time for the .meas lines.
quit
.endc

.end
