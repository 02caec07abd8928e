{% extends "benches/base.spice.j2" %}
{% block title %}
{{ cell }} held decision: large inputs of both signs through the hold phase
{% endblock %}
{% block body %}
.param tstart=treset
.param tstop='tstart+6*tper'
* input change, early in the reset before each decision
.param tswap='3*treset/4'
* outputs sampled just before CLKN falls
.param tsample='teval+tover+thold-tedge'

* One column row moves VINP by about 112 mV, so four rows give 0.45 V against 0.9 V.
* Cycles: VINP low by 0.45 V, high by 0.45 V, VINM low, VINM high, VINP low by 0.9 V, VINM low by 0.9 V.
.param t1='tstart+tper-tswap'
.param t2='tstart+2*tper-tswap'
.param t3='tstart+3*tper-tswap'
.param t4='tstart+4*tper-tswap'
.param t5='tstart+5*tper-tswap'

* sources
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {teval+tover-tedge} {tper})
Vclockn clkn 0 pulse(0 {vdd} {tstart+teval-tedge/2} {tedge} {tedge} {tover+thold-tedge} {tper})
Vinp inp 0 pwl(0 {vcm-0.45} {t1} {vcm-0.45} {t1+tedge} {vcm+0.45} {t2} {vcm+0.45} {t2+tedge} {vcm}
+ {t4} {vcm} {t4+tedge} {vcm-0.9} {t5} {vcm-0.9} {t5+tedge} {vcm})
Vinm inm 0 pwl(0 {vcm} {t2} {vcm} {t2+tedge} {vcm-0.45} {t3} {vcm-0.45} {t3+tedge} {vcm+0.45}
+ {t4} {vcm+0.45} {t4+tedge} {vcm} {t5} {vcm} {t5+tedge} {vcm-0.9})

* DUT
xdut inp inm clk clkn outp outm vdd 0 {{ cell }}
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* measures
* The step also caps the time step. At 5 ps studies/held_overlap loses the same cycles
* as at 1 ps; at 10 ps it missed the one lost at -10 ps overlap, ff, 125 C, 1.98 V.
.tran 5p {tstop}

* output pair at the end of each hold phase; OUTP is the low one when VINP is the higher input
.meas tran p0 find v(outp) at='tstart+tsample'
.meas tran m0 find v(outm) at='tstart+tsample'
.meas tran p1 find v(outp) at='tstart+tper+tsample'
.meas tran m1 find v(outm) at='tstart+tper+tsample'
.meas tran p2 find v(outp) at='tstart+2*tper+tsample'
.meas tran m2 find v(outm) at='tstart+2*tper+tsample'
.meas tran p3 find v(outp) at='tstart+3*tper+tsample'
.meas tran m3 find v(outm) at='tstart+3*tper+tsample'
.meas tran p4 find v(outp) at='tstart+4*tper+tsample'
.meas tran m4 find v(outm) at='tstart+4*tper+tsample'
.meas tran p5 find v(outp) at='tstart+5*tper+tsample'
.meas tran m5 find v(outm) at='tstart+5*tper+tsample'

* a cycle counts as lost unless its low output is under 10% and its high one over 90% of VDD
.meas tran lost0 param='(m0 < 0.1*vdd && p0 > 0.9*vdd) ? 0 : 1'
.meas tran lost1 param='(p1 < 0.1*vdd && m1 > 0.9*vdd) ? 0 : 1'
.meas tran lost2 param='(p2 < 0.1*vdd && m2 > 0.9*vdd) ? 0 : 1'
.meas tran lost3 param='(m3 < 0.1*vdd && p3 > 0.9*vdd) ? 0 : 1'
.meas tran lost4 param='(m4 < 0.1*vdd && p4 > 0.9*vdd) ? 0 : 1'
.meas tran lost5 param='(p5 < 0.1*vdd && m5 > 0.9*vdd) ? 0 : 1'
.meas tran held_lost param='lost0+lost1+lost2+lost3+lost4+lost5'

* control
.control
set num_threads=1
run
* Quit here, or batch mode runs the whole transient a second time for the .meas lines.
quit
.endc

.end
{% endblock %}
