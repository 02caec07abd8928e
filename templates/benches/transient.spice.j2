{% extends "benches/base.spice.j2" %}
{% block title %}
{{ cell }} transient: clock-to-output delay and energy per decision
{% endblock %}
{% block parameters %}
{{ super() -}}
* differential input
.param vdiff=10m
{% endblock %}
{% block body %}

* We throw away a first decision of the negative sign, so that each measured decision
* follows one of the other sign, as in normal operation, and not the operating point.
.param tstart=treset
.param tpos='tstart+tper'
.param tneg='tstart+2*tper'
.param tstop='tstart+3*tper'
* input change, early in the reset before a decision
.param tswap='3*treset/4'
* outputs sampled just before reset starts
.param tsample='teval+tover+thold-tedge'
* energy windows open and close late in a reset
.param tquiet='treset/4'

* sources
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {teval+tover-tedge} {tper})
Vclockn clkn 0 pulse(0 {vdd} {tstart+teval-tedge/2} {tedge} {tedge} {tover+thold-tedge} {tper})
Vinp inp 0 pwl(0 {vcm-vdiff/2} {tpos-tswap} {vcm-vdiff/2} {tpos-tswap+tedge} {vcm+vdiff/2}
+ {tneg-tswap} {vcm+vdiff/2} {tneg-tswap+tedge} {vcm-vdiff/2})
Vinm inm 0 pwl(0 {vcm+vdiff/2} {tpos-tswap} {vcm+vdiff/2} {tpos-tswap+tedge} {vcm-vdiff/2}
+ {tneg-tswap} {vcm-vdiff/2} {tneg-tswap+tedge} {vcm+vdiff/2})

* DUT
xdut inp inm clk clkn outp outm vdd 0 {{ cell }}
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* measures
* The step also caps the time step. Over the 21 corners on the extracted netlist, 5 ps
* moved delay_ps by at most 0.5 ps and energy_fJ by at most 0.4% against 1 ps, for a
* quarter of the CPU time (two signoff runs of 2026-12-25; design note "Eight-NAND2
* comparator", section "Sign-off figures").
.tran 5p {tstop}

* Each output is watched through a copy that drops to 0 when its window closes, so that
* its crossing is found even when the output never falls; that cycle then counts as not
* decided below.
Bwatchp watchp 0 v = time < {tpos+tsample} ? v(outp) : 0
Bwatchm watchm 0 v = time < {tneg+tsample} ? v(outm) : 0

* positive input, OUTP falls
.meas tran tclk_pos when v(clk)='vdd/2' rise=1 from='tpos-tquiet' to='tpos+tquiet'
.meas tran tout_pos when v(watchp)='vdd/2' fall=1 from='tpos' to='tpos+tsample+tedge'
.meas tran outp_pos find v(outp) at='tpos+tsample'
.meas tran outm_pos find v(outm) at='tpos+tsample'
.meas tran delay_pos_ps param='(tout_pos-tclk_pos)/1e-12'

* negative input, OUTM falls
.meas tran tclk_neg when v(clk)='vdd/2' rise=1 from='tneg-tquiet' to='tneg+tquiet'
.meas tran tout_neg when v(watchm)='vdd/2' fall=1 from='tneg' to='tneg+tsample+tedge'
.meas tran outp_neg find v(outp) at='tneg+tsample'
.meas tran outm_neg find v(outm) at='tneg+tsample'
.meas tran delay_neg_ps param='(tout_neg-tclk_neg)/1e-12'

* A wrong or unsettled output pair at either sample point sets the delay to 1 us, far past any limit.
.meas tran decided param='outp_pos < vdd/2 && outm_pos > vdd/2 && outp_neg > vdd/2 && outm_neg < vdd/2'
.meas tran delay_ps param='decided ? max(delay_pos_ps, delay_neg_ps) : 1e6'

* charge per decision
* Clock charge counts only the current pushed into the pin, because a clock driver draws from its supply only while it pulls high.
.meas tran qsupply_pos integ i(Vsupply) from='tpos-tquiet' to='tpos+tper-tquiet'
.meas tran qclock_pos integ par('max(-i(Vclock), 0)') from='tpos-tquiet' to='tpos+tper-tquiet'
.meas tran qclockn_pos integ par('max(-i(Vclockn), 0)') from='tpos-tquiet' to='tpos+tper-tquiet'
.meas tran qsupply_neg integ i(Vsupply) from='tneg-tquiet' to='tneg+tper-tquiet'
.meas tran qclock_neg integ par('max(-i(Vclock), 0)') from='tneg-tquiet' to='tneg+tper-tquiet'
.meas tran qclockn_neg integ par('max(-i(Vclockn), 0)') from='tneg-tquiet' to='tneg+tper-tquiet'
.meas tran energy_pos_fj param='vdd*(qclock_pos+qclockn_pos-qsupply_pos)/1e-15'
.meas tran energy_neg_fj param='vdd*(qclock_neg+qclockn_neg-qsupply_neg)/1e-15'

* worse of the two signs
.meas tran energy_fJ param='max(energy_pos_fj, energy_neg_fj)'

* control
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata transient.dat v(clk) v(clkn) v(outp) v(outm) i(Vsupply) i(Vclock) i(Vclockn)
* Quit here, or batch mode runs the whole transient a second time for the .meas lines.
quit
.endc

.end
{% endblock %}
