{% extends "benches/base.spice.j2" %}
{% block title %}
{{ cell }} offset: input-referred offset of one mismatch sample by bisection
{% endblock %}
{% block body %}
* The operating point is the reset state, so the first CLK edge comes tlead after the
* start and no simulated reset precedes it.
{% if columns %}
.param tlead=300p
* Each column's switch opens topen before CLK rises.
.param topen=200p
{% else %}
.param tlead=100p
{% endif %}

* search range and steps
* The range is wide on purpose: a sample whose offset lies outside it is an error, never
* a clamped value, and a planted fault in the NAND2 comparator's layout moves its offset
* by about 70 mV.
.param vrange=400m
.param nsteps=13
.param vsplit=1m

* sources
* Every step is one decision from the reset state: CLK rises at tlead, and the outputs
* are read just before {{ window_edge }}.
Vsupply vdd 0 {vdd}
{{ pulses("tlead") }}
Vinp inp 0 dc {vcm}
Vinm inm 0 dc {vcm}
{% if columns %}

* The inputs are the columns' reset voltages.
Vreset rst 0 pulse({vdd} 0 {tlead-topen-tedge/2} {tedge} {tedge} {topen+{{ window }}-tedge} {tper})

* DUT first: mismatch is drawn in the order of the instances
xdut colp colm {{ clock_nets }} outp outm vdd 0 {{ cell }}
xcolp colp inp rst{% for row in range(rows) %} {{ "vdd" if row < rows // 2 else "0" }}{% endfor %} vdd 0 cim_column
xcolm colm inm rst{% for row in range(rows) %} {{ "vdd" if row < rows // 2 else "0" }}{% endfor %} vdd 0 cim_column
{% else %}

* DUT
xdut inp inm {{ clock_nets }} outp outm vdd 0 {{ cell }}
{% endif %}
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* The control block cannot read .param values, so the ones it needs are copied here.
.csparam vdd='vdd'
.csparam vcm='vcm'
.csparam tstep='tlead+{{ window }}'
.csparam tsample='tlead+{{ window }}-tedge'
.csparam vrange='vrange'
.csparam nsteps='nsteps'
.csparam vsplit='vsplit'

* control
.control
set num_threads=1

* Search state lives in the const plot: every tran opens a plot of its own, and names
* in other plots fall back to const.
setplot const
let vhalf = vdd/2

* A step ends once one output has reached its rail, since a latch that far along keeps
* its decision; only steps near the trip point run on to the sample before CLKN falls.
{% if rise %}
let vstop = 0.95*vdd
stop when v(outp) gt $&vstop
stop when v(outm) gt $&vstop
{% else %}
let vstop = 0.05*vdd
stop when v(outp) lt $&vstop
stop when v(outm) lt $&vstop
{% endif %}
let low = -vrange
let high = vrange
let step = 0
let laststep = nsteps + 1
let failed = 0

* Steps 0 and 1 check the ends of the range; the next nsteps halve it.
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

  * one period at this input
  let vp = vcm + vd/2
  let vm = vcm - vd/2
  alter vinp dc = $&vp
  alter vinm dc = $&vm
  tran 5p $&tstep
  * A stop that met its condition at the last point of the step before can leave a pause
  * that ends this run at its first point, so the step is run again.
  if length(time) lt 2
    destroy $curplot
    tran 5p $&tstep
  end
  set run = $curplot
  let last = length(time) - 1
  if time[last] lt tsample
    let outp_end = v(outp)[last]
    let outm_end = v(outm)[last]
  else
    meas tran outp_end find v(outp) at=$&tsample
    meas tran outm_end find v(outm) at=$&tsample
  end
  setplot const
  let outp_end = {$run}.outp_end
  let outm_end = {$run}.outm_end
  destroy $run

{% if rise %}
  * A decision has one output above VDD/2 and the other below; OUTP rises when VINP is
  * the higher input. Near the trip point the latch may not have resolved by the
  * sample, so the bisection follows the higher output, and only a split under vsplit
  * counts as balanced.
  let decision = 0
  if outp_end gt vhalf and outm_end lt vhalf
    let decision = 1
  end
  if outm_end gt vhalf and outp_end lt vhalf
    let decision = -1
  end
  let side = 0
  if outp_end - outm_end gt vsplit
    let side = 1
  end
  if outm_end - outp_end gt vsplit
    let side = -1
  end

  * Both outputs still near ground is no decision at all (neither was released), not a
  * balanced latch, and the search cannot go on from it.
  let fired = 1
  if outp_end lt 0.1*vdd and outm_end lt 0.1*vdd
    let fired = 0
  end
{% else %}
  * A decision has one output below VDD/2 and the other above; OUTP falls when VINP is
  * the higher input. Near the trip point the latch may not have resolved by the
  * sample, so the bisection follows the lower output, and only a split under vsplit
  * counts as balanced.
  let decision = 0
  if outp_end lt vhalf and outm_end gt vhalf
    let decision = 1
  end
  if outm_end lt vhalf and outp_end gt vhalf
    let decision = -1
  end
  let side = 0
  if outm_end - outp_end gt vsplit
    let side = 1
  end
  if outp_end - outm_end gt vsplit
    let side = -1
  end

  * Both outputs still near VDD is no decision at all (the race never fired), not a
  * balanced latch, and the search cannot go on from it.
  let fired = 1
  if outp_end gt 0.9*vdd and outm_end gt 0.9*vdd
    let fired = 0
  end
{% endif %}
  echo step $&step vdiff $&vd outp $&outp_end outm $&outm_end decision $&decision

  * The range ends must decide, each with its own sign; otherwise the offset lies outside
  * the range, or the comparator does not work, and the run is an error.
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

  * A balanced step sits on the trip point, and the search keeps that input.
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

if failed eq 0
  let offset_mv = 1e3*(low + high)/2
  let resolution_mv = 1e3*(high - low)/2
  echo offset_mV = $&offset_mv
  echo resolution_mV = $&resolution_mv
  quit 0
end
quit 1
.endc

.end
{% endblock %}
