{% extends "benches/base.spice.j2" %}
{% block title %}
{{ cell }} kickback: disturbance of the floating compute column over a decision, and its step for one row
{% endblock %}
{% block parameters %}
{{ super() -}}
* differential input, set through the reset voltages
.param vdiff=10m
{% endblock %}
{% block body %}
* The operating point is the reset state with both columns tied to their reset voltages.
* Each column's switch opens topen before CLK rises and closes one edge after {{ window_edge }},
* so that neither of its edges falls in the window that is measured.
.param tlead=300p
.param topen=200p
.param twindow='{{ window }}'
.param tswap='tlead+twindow+treset/4'
* a row every trow once both decisions are over and the switches are open again
.param tsteps='tlead+2*tper+trow'
.param trow=400p
.param tstop='tsteps+{{ rows }}*trow'

* sources
Vsupply vdd 0 {vdd}
{{ pwl("tlead", 2) }}
Vreset rst 0 pwl(0 {vdd} {tlead-topen-tedge/2} {vdd} {tlead-topen+tedge/2} 0
+ {tlead+twindow+tedge/2} 0 {tlead+twindow+3*tedge/2} {vdd}
+ {tlead+tper-topen-tedge/2} {vdd} {tlead+tper-topen+tedge/2} 0
+ {tlead+tper+twindow+tedge/2} 0 {tlead+tper+twindow+3*tedge/2} {vdd}
+ {tlead+2*tper-topen-tedge/2} {vdd} {tlead+2*tper-topen+tedge/2} 0)
* a positive decision, then a negative one
Vresetp vrstp 0 pwl(0 {vcm+vdiff/2} {tswap} {vcm+vdiff/2} {tswap+tedge} {vcm-vdiff/2})
Vresetm vrstm 0 pwl(0 {vcm-vdiff/2} {tswap} {vcm-vdiff/2} {tswap+tedge} {vcm+vdiff/2})

* Both columns hold the code with the lower half of the rows high. Once the decisions
* are over, the compute column's rows switch one at a time, alternately from the lower
* and upper half, so that the column steps up and back down and stays near vcm.
{% for row in range(rows) %}
{% set order = 2 * row if row < rows // 2 else 2 * (row - rows // 2) + 1 %}
{% set start = "vdd" if row < rows // 2 else "0" %}
{% set end = "0" if row < rows // 2 else "vdd" %}
Vrowp{{ row }} rowp{{ row }} 0 pwl(0 {{ '{' }}{{ start }}{{ '}' }} {tsteps+{{ order }}*trow-tedge/2} {{ '{' }}{{ start }}{{ '}' }} {tsteps+{{ order }}*trow+tedge/2} {{ '{' }}{{ end }}{{ '}' }})
{% endfor %}

* DUT: the comparator between the compute column (VINP) and the reference column (VINM)
xdut colp colm {{ clock_nets }} outp outm vdd 0 {{ cell }}
xcolp colp vrstp rst{% for row in range(rows) %} rowp{{ row }}{% endfor %} vdd 0 cim_column
xcolm colm vrstm rst{% for row in range(rows) %} {{ "vdd" if row < rows // 2 else "0" }}{% endfor %} vdd 0 cim_column
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* The control block cannot read .param values, so the ones it needs are copied here.
.csparam vdd='vdd'
.csparam tper='tper'
.csparam tedge='tedge'
.csparam tfirst='tlead-topen/4'
.csparam tclose='tlead+twindow'
.csparam tsample='tlead+twindow-tedge'
.csparam tsteps='tsteps'
.csparam trow='trow'
.csparam tstop='tstop'
.csparam rows={{ rows }}

* control
.control
set num_threads=1
tran 2p $&tstop
set run = $curplot

* Arithmetic runs in the const plot, where vdd is the supply's value and not the node.
setplot const
let vhalf = vdd/2
let failed = 0
let kickback = 0

* The column is taken as free from three quarters of topen after RST falls, when the
* switch has finished opening, until {{ window_edge }}, and the disturbance is measured from
* its level there.
let cycle = 0
while cycle lt 2
  setplot const
  let t_free = tfirst + cycle*tper
  let t_close = tclose + cycle*tper
  let t_sample = tsample + cycle*tper
  setplot $run
  meas tran level find v(colp) at=$&t_free
  meas tran reset_level find v(vrstp) at=$&t_free
  meas tran highest max v(colp) from=$&t_free to=$&t_close
  meas tran lowest min v(colp) from=$&t_free to=$&t_close
  meas tran outp_end find v(outp) at=$&t_sample
  meas tran outm_end find v(outm) at=$&t_sample
  setplot const
  let rise_mv = 1e3*({$run}.highest - {$run}.level)
  let fall_mv = 1e3*({$run}.level - {$run}.lowest)
  let release_mv = 1e3*({$run}.level - {$run}.reset_level)
  echo cycle $&cycle rise_mV $&rise_mv fall_mV $&fall_mv release_mV $&release_mv

  * the first decision is positive (OUTP {{ 'high' if rise else 'low' }}), the second negative
  let win_end = {$run}.outp_end
  let other_end = {$run}.outm_end
  if cycle eq 1
    let win_end = {$run}.outm_end
    let other_end = {$run}.outp_end
  end
{% if rise %}
  if win_end lt vhalf or other_end gt vhalf
{% else %}
  if win_end gt vhalf or other_end lt vhalf
{% endif %}
    echo error: cycle $&cycle did not decide its sign
    let failed = 1
  end
  if rise_mv gt kickback
    let kickback = rise_mv
  end
  if fall_mv gt kickback
    let kickback = fall_mv
  end
  let cycle = cycle + 1
end
echo kickback_mV = $&kickback

* Each row's step is the column's change over its slot, read just before the row's
* edge and just before the next one.
let slot = 0
while slot lt rows
  setplot const
  let t_before = tsteps + slot*trow - tedge
  let t_after = t_before + trow
  setplot $run
  meas tran before find v(colp) at=$&t_before
  meas tran after find v(colp) at=$&t_after
  setplot const
  let step_v = abs({$run}.after - {$run}.before)
  let step_mv = 1e3*step_v
  let step_pct = 100*step_v/vdd
  echo slot $&slot step_mV $&step_mv
  echo step_pct = $&step_pct
  let slot = slot + 1
end

if failed eq 0
  quit 0
end
quit 1
.endc

.end
{% endblock %}
