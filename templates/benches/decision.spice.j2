{% extends "benches/base.spice.j2" %}
{% block title %}
{{ cell }} decision: time to a correct, held decision at 1 mV beyond the offset
{% endblock %}
{% block parameters %}
.param cload=10f
* Sign-off gives vcm = 0.9 V for the decision row and no vcm for the vcm_range and
* offset_nominal rows, and runs this deck once for each. So a run with a common mode
* measures resolve_ps there on the columns, and a run without one (vcm = 0) works on
* ideal sources: the nominal offset at 0.9, 0.7 and 1.1 V, and resolve_vcm_ps at 0.7 and
* 1.1 V. Neither repeats the other's work.
.param vcm=0
{% endblock %}
{% block body %}
{% set first, second = ('outm', 'outp') if rise else ('outp', 'outm') %}
* The operating point is the reset state, so the first CLK edge comes tlead after the
* start and no simulated reset precedes it.
{% if columns %}
.param tlead=300p
* Each column's switch opens topen before CLK rises and closes when {{ window_edge }}.
.param topen=200p
{% else %}
.param tlead=100p
{% endif %}

* offset search, as in the offset bench
.param vrange=400m
.param nsteps=13
.param vsplit=1m

* pattern: eight cycles ++--+--+ at this much beyond the offset
.param vbeyond=1m
.param ncycles=8
* the pattern changes early in each reset, after {{ window_edge.replace(' falls', '') }} has fallen
.param tswap='tlead-treset+treset/4'

* sources
* CLK of cycle k rises at tlead + k*tper, and {{ window_edge }} {{ window.replace('+', ' + ') }} later,
* which closes the cycle; its reset fills the rest of the period.
Vsupply vdd 0 {vdd}
{{ pulses("tlead") }}
Vcommon common 0 dc {vcm}
Vdiff diff 0 dc 0
Vamplitude amplitude 0 dc 0
Vpattern pattern 0 pwl(0 1 {2*tper+tswap} 1 {2*tper+tswap+tedge} -1 {4*tper+tswap} -1
+ {4*tper+tswap+tedge} 1 {5*tper+tswap} 1 {5*tper+tswap+tedge} -1 {7*tper+tswap} -1
+ {7*tper+tswap+tedge} 1)
Binp inp 0 v = v(common) + (v(diff) + v(amplitude)*v(pattern))/2
Binm inm 0 v = v(common) - (v(diff) + v(amplitude)*v(pattern))/2
{% if columns %}

* At the decision row's common mode the inputs reach the comparator through the
* columns, as reset voltages. Without one (Vcm 0.7 and 1.1 V) the links are swapped
* in the control block, so that the sources drive the inputs directly.
Vreset rst 0 pulse({vdd} 0 {tlead-topen-tedge/2} {tedge} {tedge} {topen+{{ window }}-tedge} {tper})
Rcolumnp vinp colp 1e-3
Rcolumnm vinm colm 1e-3
Rdirectp vinp inp 1e12
Rdirectm vinm inm 1e12

* DUT first: mismatch is drawn in the order of the instances
xdut vinp vinm {{ clock_nets }} outp outm vdd 0 {{ cell }}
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
.csparam tper='tper'
.csparam tlead='tlead'
.csparam tedge='tedge'
.csparam twindow='{{ window }}'
.csparam tstep='tlead+{{ window }}'
.csparam tsample='tlead+{{ window }}-tedge'
.csparam vrange='vrange'
.csparam nsteps='nsteps'
.csparam vsplit='vsplit'
.csparam vbeyond='vbeyond'
.csparam ncycles='ncycles'

* control
.control
set num_threads=1

* State lives in the const plot: every tran opens a plot of its own, and names in
* other plots fall back to const.
setplot const
let vhalf = vdd/2
* the pattern's signs, 1 for plus and 0 for minus
compose positive values 1 1 0 0 1 0 0 1
let tpattern = tlead + (ncycles - 1)*tper + twindow + 20e-12
let resolve_worst = 0
let reset_level = {{ '0' if rise else 'vdd' }}
let main = 0
compose modes values 0.9 0.7 1.1
compose patterns values 0 1 1
let nmodes = 3
if vcm gt 0
  let main = 1
  let nmodes = 1
end

let mode = 0
while mode lt nmodes
  setplot const
  if main eq 1
    let vc = vcm
    let pattern = 1
  else
    let vc = modes[$&mode]
    let pattern = patterns[$&mode]
  end
  let mode = mode + 1
{% if columns %}
  if main eq 0
    alter rcolumnp = 1e12
    alter rcolumnm = 1e12
    alter rdirectp = 1e-3
    alter rdirectm = 1e-3
  end
{% endif %}
  alter vcommon dc = $&vc
  alter vamplitude dc = 0

  * offset by bisection, one period a step from the reset state
  let low = -vrange
  let high = vrange
  let step = 0
  let laststep = nsteps + 1
  let found = 1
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
    alter vdiff dc = $&vd
    tran 5p $&tstep
    set run = $curplot
    meas tran outp_end find v(outp) at=$&tsample
    meas tran outm_end find v(outm) at=$&tsample
    setplot const
    let outp_end = {$run}.outp_end
    let outm_end = {$run}.outm_end
    destroy $run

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

{% if rise %}
    * Both outputs still near ground is no decision at all (neither was released), not
    * a balanced latch, and the search cannot go on from it.
    let fired = 1
    if outp_end lt 0.1*vdd and outm_end lt 0.1*vdd
      let fired = 0
    end
{% else %}
    * Both outputs still near VDD is no decision at all (the race never fired), not a
    * balanced latch, and the search cannot go on from it.
    let fired = 1
    if outp_end gt 0.9*vdd and outm_end gt 0.9*vdd
      let fired = 0
    end
{% endif %}

    * An end of the range that does not decide, or decides wrongly, leaves no offset to
    * start from, and this common mode scores the full period.
    if step lt 2
      if decision ne 2*step - 1
        echo vcm $&vc: no decision or the wrong one at vdiff $&vd
        let found = 0
        break
      end
    end
    if fired eq 0
      echo vcm $&vc: no decision at vdiff $&vd
      let found = 0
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

  if found eq 1
    let offset = (low + high)/2
    let offset_mv = offset/1e-3
    echo vcm $&vc offset_mV $&offset_mv
  end

  * The nominal offset on ideal sources, at 0.9 V for its row and at the ends of the
  * common mode range for the datasheet. A common mode with no offset prints none, and
  * the row then fails on a missing figure.
  if main eq 0
    if found eq 1
      if vc lt 0.8
        let offset_0v7_mV = offset_mv
        echo offset_0v7_mV = $&offset_0v7_mV
      end
      if vc gt 1.0
        let offset_1v1_mV = offset_mv
        echo offset_1v1_mV = $&offset_1v1_mV
      end
      if vc gt 0.8 and vc lt 1.0
        let offset_nominal_mV = offset_mv
        echo offset_nominal_mV = $&offset_nominal_mV
      end
    end
  end

  * A common mode that scores the full period already sets the worst, so the pattern of
  * the next one is not run; its offset still is.
  if resolve_worst ge tper
    if pattern eq 1
      echo vcm $&vc: the pattern is not run as an earlier common mode scored the full period
    end
    let pattern = 0
  end

  * eight clocked cycles, 1 mV beyond the offset in the sign of the pattern
  let resolve = tper
  if pattern eq 0
    let resolve = 0
  end
  if found eq 1 and pattern eq 1
    alter vdiff dc = $&offset
    alter vamplitude dc = $&vbeyond
    tran 5p $&tpattern
    set run = $curplot
    if main eq 1
      wrdata decision.dat {{ clock_probes }} v(outp) v(outm){{ " v(vinp) v(vinm)" if columns else "" }}
    end
    setplot const

{% if rise %}
    * Cycle k is correct when the output of its sign is above VDD/2 and the other below
    * when {{ window_edge }}. Its time runs from CLK rising to the last crossing into that
    * state. Both outputs must have been reset below VDD/2 when CLK rose; otherwise, or
    * when the end state is wrong, the cycle scores the full period.
{% else %}
    * Cycle k is correct when the output of its sign is below VDD/2 and the other above
    * when {{ window_edge }}. Its time runs from CLK rising to the last crossing into that state.
    * Both outputs must have been reset above VDD/2 when CLK rose; otherwise, or when
    * the end state is wrong, the cycle scores the full period.
{% endif %}
    let resolve = 0
    let slot = 0
    while slot lt ncycles
      let tclk = tlead + slot*tper
      let treset_end = tclk - tedge/2
      let tend = tclk + twindow
      setplot $run
      meas tran p_start find v(outp) at=$&tclk
      meas tran m_start find v(outm) at=$&tclk
      meas tran p_reset find v(outp) at=$&treset_end
      meas tran m_reset find v(outm) at=$&treset_end
      meas tran p_end find v(outp) at=$&tend
      meas tran m_end find v(outm) at=$&tend
      meas tran p_far {{ 'max' if rise else 'min' }} v(outp) from=$&tclk to=$&tend
      meas tran m_far {{ 'max' if rise else 'min' }} v(outm) from=$&tclk to=$&tend
      setplot const
      let sign = 2*positive[$&slot] - 1
      if sign gt 0
        let win_start = {$run}.p_start
        let win_end = {$run}.p_end
        let win_far = {$run}.p_far
        let other_start = {$run}.m_start
        let other_end = {$run}.m_end
        let other_far = {$run}.m_far
      else
        let win_start = {$run}.m_start
        let win_end = {$run}.m_end
        let win_far = {$run}.m_far
        let other_start = {$run}.p_start
        let other_end = {$run}.p_end
        let other_far = {$run}.p_far
      end
      * {{ 'highest' if rise else 'lowest' }} output left by the reset when CLK starts to rise
      if main eq 1
        let p_reset = {$run}.p_reset
        let m_reset = {$run}.m_reset
        if p_reset {{ 'gt' if rise else 'lt' }} reset_level
          let reset_level = p_reset
        end
        if m_reset {{ 'gt' if rise else 'lt' }} reset_level
          let reset_level = m_reset
        end
      end
      * An output that reaches VDD/2 only between the last time step and the end of the
      * window has no crossing that the measure below can find, and has not decided.
      let slot_time = tper
{% if rise %}
      if win_start lt vhalf and other_start lt vhalf and win_end gt vhalf and other_end lt vhalf and win_far gt vhalf
{% else %}
      if win_start gt vhalf and other_start gt vhalf and win_end lt vhalf and other_end gt vhalf and win_far lt vhalf
{% endif %}
        setplot $run
        if sign gt 0
          meas tran t_win when v(outp)=$&vhalf {{ 'rise' if rise else 'fall' }}=last from=$&tclk to=$&tend
        else
          meas tran t_win when v(outm)=$&vhalf {{ 'rise' if rise else 'fall' }}=last from=$&tclk to=$&tend
        end
        setplot const
        let t_settle = {$run}.t_win
        if other_far {{ 'gt' if rise else 'lt' }} vhalf
          setplot $run
          if sign gt 0
            meas tran t_other when v(outm)=$&vhalf {{ 'fall' if rise else 'rise' }}=last from=$&tclk to=$&tend
          else
            meas tran t_other when v(outp)=$&vhalf {{ 'fall' if rise else 'rise' }}=last from=$&tclk to=$&tend
          end
          setplot const
          let t_other = {$run}.t_other
          if t_other gt t_settle
            let t_settle = t_other
          end
        end
        let slot_time = t_settle - tclk
      end
      let slot_ps = slot_time/1e-12
      echo vcm $&vc cycle $&slot sign $&sign time_ps $&slot_ps
      if slot_time gt resolve
        let resolve = slot_time
      end
      let slot = slot + 1
    end
    destroy $run
  end

  if resolve gt resolve_worst
    let resolve_worst = resolve
  end
end

if main eq 1
  let resolve_ps = resolve_worst/1e-12
  echo resolve_ps = $&resolve_ps
  let reset_level_pct = 100*reset_level/vdd
  echo reset_level_pct = $&reset_level_pct
else
  let resolve_vcm_ps = resolve_worst/1e-12
  echo resolve_vcm_ps = $&resolve_vcm_ps
end
quit 0
.endc

.end
{% endblock %}
