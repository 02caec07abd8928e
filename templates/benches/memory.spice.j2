{% extends "benches/base.spice.j2" %}
{% block title %}
{{ cell }} memory: offsets bisected right after a high and right after a low decision
{% endblock %}
{% block body %}
{% set first, second = ('outm', 'outp') if rise else ('outp', 'outm') %}
* The operating point is the reset state, so the first CLK edge comes tlead after the
* start and no simulated reset precedes it.
.param tlead=100p

* search: the range holds the nominal block's own offset, and the steps leave each
* offset known to 6 uV, so the difference of two to 12 uV
.param vrange=50m
.param nsteps=13
.param vsplit=1m

* first decision of each step, well clear of the offset
.param vfirst=50m
* the input changes early in the reset between the two decisions, after {{ window_edge.replace(' falls', '') }} has fallen
.param tswap='tlead+{{ window }}+treset/4'

* sources
* Every step is two decisions from the reset state: a first one at +vfirst or -vfirst,
* then the one at the input under test, read just before {{ window_edge }}.
Vsupply vdd 0 {vdd}
{{ pulses("tlead") }}
Vcommon common 0 dc {vcm}
Vfirst first 0 dc 0
Vtest test 0 dc 0
Vselect select 0 pwl(0 0 {tswap} 0 {tswap+tedge} 1)
Binp inp 0 v = v(common) + (v(first)*(1 - v(select)) + v(test)*v(select))/2
Binm inm 0 v = v(common) - (v(first)*(1 - v(select)) + v(test)*v(select))/2

* DUT
xdut inp inm {{ clock_nets }} outp outm vdd 0 {{ cell }}
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* The control block cannot read .param values, so the ones it needs are copied here.
.csparam vdd='vdd'
.csparam tstop='tlead+tper+{{ window }}'
.csparam tfirst='tlead+{{ window }}-tedge'
.csparam tsample='tlead+tper+{{ window }}-tedge'
.csparam vrange='vrange'
.csparam nsteps='nsteps'
.csparam vsplit='vsplit'
.csparam vfirst='vfirst'

* control
.control
set num_threads=1

* State lives in the const plot: every tran opens a plot of its own, and names in
* other plots fall back to const.
setplot const
let vhalf = vdd/2
let failed = 0

* first decision high (OUTP {{ 'high' if rise else 'low' }}, VINP the higher input), then low
foreach first_sign 1 -1
  setplot const
  let sign = $first_sign
  let vf = sign*vfirst
  alter vfirst dc = $&vf
  let low = -vrange
  let high = vrange
  let step = 0
  let laststep = nsteps + 1
  while step le laststep
    if step eq 0
      let vd = -vrange
    end
    if step eq 1
      let vd = vrange
    end
    if step gt 1
      let vd = (low + high)/2
    end
    alter vtest dc = $&vd
    tran 5p $&tstop
    set run = $curplot
    meas tran outp_first find v(outp) at=$&tfirst
    meas tran outm_first find v(outm) at=$&tfirst
    meas tran outp_end find v(outp) at=$&tsample
    meas tran outm_end find v(outm) at=$&tsample
    setplot const
    let outp_first = {$run}.outp_first
    let outm_first = {$run}.outm_first
    let outp_end = {$run}.outp_end
    let outm_end = {$run}.outm_end
    destroy $run

    * The first decision must be the one asked for; otherwise nothing is measured.
    let first_decision = 0
    if {{ first }}_first lt vhalf and {{ second }}_first gt vhalf
      let first_decision = 1
    end
    if {{ second }}_first lt vhalf and {{ first }}_first gt vhalf
      let first_decision = -1
    end
    if first_decision ne sign
      echo error: the first decision at vdiff $&vf came out $&first_decision
      let failed = 1
      break
    end

    let decision = 0
    if {{ first }}_end lt vhalf and {{ second }}_end gt vhalf
      let decision = 1
    end
    if {{ second }}_end lt vhalf and {{ first }}_end gt vhalf
      let decision = -1
    end
    let side = 0
    if {{ second }}_end - {{ first }}_end gt vsplit
      let side = 1
    end
    if {{ first }}_end - {{ second }}_end gt vsplit
      let side = -1
    end
    let fired = 1
{% if rise %}
    if outp_end lt 0.1*vdd and outm_end lt 0.1*vdd
{% else %}
    if outp_end gt 0.9*vdd and outm_end gt 0.9*vdd
{% endif %}
      let fired = 0
    end

    if step lt 2
      if decision ne 2*step - 1
        echo error: no decision or the wrong one at the end of the search range, vdiff $&vd
        let failed = 1
        break
      end
    end
    if fired eq 0
      echo error: no decision at vdiff $&vd
      let failed = 1
      break
    end
    if step gt 1
      if side eq 1
        let high = vd
      end
      if side eq -1
        let low = vd
      end
      if side eq 0
        let low = vd
        let high = vd
        let step = laststep
      end
    end
    let step = step + 1
  end
  if failed eq 1
    break
  end
  if sign gt 0
    let offset_high = (low + high)/2
  else
    let offset_low = (low + high)/2
  end
end

if failed eq 0
  let offset_high_mv = offset_high/1e-3
  let offset_low_mv = offset_low/1e-3
  let memory_mv = abs(offset_high - offset_low)/1e-3
  echo offset_after_high_mV = $&offset_high_mv
  echo offset_after_low_mV = $&offset_low_mv
  echo memory_mV = $&memory_mv
  quit 0
end
quit 1
.endc

.end
{% endblock %}
