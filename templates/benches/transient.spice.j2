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
.param tsample='{{ window }}-tedge'
* energy windows open and close late in a reset
.param tquiet='treset/4'

* sources
Vsupply vdd 0 {vdd}
{{ pulses("tstart") }}
Vinp inp 0 pwl(0 {vcm-vdiff/2} {tpos-tswap} {vcm-vdiff/2} {tpos-tswap+tedge} {vcm+vdiff/2}
+ {tneg-tswap} {vcm+vdiff/2} {tneg-tswap+tedge} {vcm-vdiff/2})
Vinm inm 0 pwl(0 {vcm+vdiff/2} {tpos-tswap} {vcm+vdiff/2} {tpos-tswap+tedge} {vcm-vdiff/2}
+ {tneg-tswap} {vcm-vdiff/2} {tneg-tswap+tedge} {vcm+vdiff/2})

* DUT
xdut inp inm {{ clock_nets }} outp outm vdd 0 {{ cell }}
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* measures
* The step also caps the time step. Over the 21 corners on the extracted netlist, 5 ps
* moved delay_ps by at most 0.5 ps and energy_fJ by at most 0.4% against 1 ps, for a
* quarter of the CPU time (two signoff runs of 2026-12-25; design note "Eight-NAND2
* comparator", section "Sign-off figures").
.tran 5p {tstop}

{% if rise %}
* Each output is watched through a copy that jumps to VDD when its window closes, so
* that its crossing is found even when the output never rises; that cycle then counts
* as not decided below.
Bwatchp watchp 0 v = time < {tpos+tsample} ? v(outp) : {vdd}
Bwatchm watchm 0 v = time < {tneg+tsample} ? v(outm) : {vdd}
{% else %}
* Each output is watched through a copy that drops to 0 when its window closes, so that
* its crossing is found even when the output never falls; that cycle then counts as not
* decided below.
Bwatchp watchp 0 v = time < {tpos+tsample} ? v(outp) : 0
Bwatchm watchm 0 v = time < {tneg+tsample} ? v(outm) : 0
{% endif %}

* positive input, OUTP {{ 'rises' if rise else 'falls' }}
.meas tran tclk_pos when v(clk)='vdd/2' rise=1 from='tpos-tquiet' to='tpos+tquiet'
.meas tran tout_pos when v(watchp)='vdd/2' {{ 'rise' if rise else 'fall' }}=1 from='tpos' to='tpos+tsample+tedge'
.meas tran outp_pos find v(outp) at='tpos+tsample'
.meas tran outm_pos find v(outm) at='tpos+tsample'
.meas tran delay_pos_ps param='(tout_pos-tclk_pos)/1e-12'

* negative input, OUTM {{ 'rises' if rise else 'falls' }}
.meas tran tclk_neg when v(clk)='vdd/2' rise=1 from='tneg-tquiet' to='tneg+tquiet'
.meas tran tout_neg when v(watchm)='vdd/2' {{ 'rise' if rise else 'fall' }}=1 from='tneg' to='tneg+tsample+tedge'
.meas tran outp_neg find v(outp) at='tneg+tsample'
.meas tran outm_neg find v(outm) at='tneg+tsample'
.meas tran delay_neg_ps param='(tout_neg-tclk_neg)/1e-12'

* A wrong or unsettled output pair at either sample point sets the delay to 1 us, far past any limit.
{% set low, high = ('>', '<') if rise else ('<', '>') %}
.meas tran decided param='outp_pos {{ low }} vdd/2 && outm_pos {{ high }} vdd/2 && outp_neg {{ high }} vdd/2 && outm_neg {{ low }} vdd/2'
.meas tran delay_ps param='decided ? max(delay_pos_ps, delay_neg_ps) : 1e6'

* charge per decision
* Clock charge counts only the current pushed into the pin, because a clock driver draws from its supply only while it pulls high.
{% for sign in ("pos", "neg") %}
.meas tran qsupply_{{ sign }} integ i(Vsupply) from='t{{ sign }}-tquiet' to='t{{ sign }}+tper-tquiet'
{% for clock in clocks %}
.meas tran q{{ clock.source[1:] }}_{{ sign }} integ par('max(-i({{ clock.source }}), 0)') from='t{{ sign }}-tquiet' to='t{{ sign }}+tper-tquiet'
{% endfor %}
{% endfor %}
{% for sign in ("pos", "neg") %}
.meas tran energy_{{ sign }}_fj param='vdd*({% for clock in clocks %}q{{ clock.source[1:] }}_{{ sign }}{{ '+' if not loop.last }}{% endfor %}-qsupply_{{ sign }})/1e-15'
{% endfor %}

* worse of the two signs
.meas tran energy_fJ param='max(energy_pos_fj, energy_neg_fj)'

* control
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata transient.dat {{ clock_probes }} v(outp) v(outm) i(Vsupply) {{ clock_currents }}
* Quit here, or batch mode runs the whole transient a second time for the .meas lines.
quit
.endc

.end
{% endblock %}
