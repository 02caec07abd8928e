nand2_comparator offset by bisection, and delay at +10 mV and -10 mV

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
.param vdiff=0

* clock phases, between 50% crossings
.param teval=0.5n
.param tover=50p
.param thold=0.45n
.param treset=1n
.param tedge=20p
.param tper='teval+tover+thold+treset'

* search range and probe input
.param vrange=100m
.param nsteps=13
.param vprobe=10m
.param vsplit=1m

* sources
* Every step is one period that opens with its reset, so CLK rises at treset.
Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {treset-tedge/2} {tedge} {tedge} {teval+tover-tedge} {tper})
Vclockn clkn 0 pulse(0 {vdd} {treset+teval-tedge/2} {tedge} {tedge} {tover+thold-tedge} {tper})
Vinp inp 0 dc {vcm+vdiff/2}
Vinm inm 0 dc {vcm-vdiff/2}

* DUT
xdut inp inm clk clkn outp outm vdd 0 nand2_comparator
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

* measures
* The control block cannot read .param values, so the ones it needs are copied into vectors here.
.csparam vdd='vdd'
.csparam vcm='vcm'
.csparam tper='tper'
.csparam tclock='treset'
.csparam tsample='tper-tedge'
.csparam vrange='vrange'
.csparam nsteps='nsteps'
.csparam vprobe='vprobe'
.csparam vsplit='vsplit'

* control
.control
set num_threads=1

* search state
* Every tran opens a new plot, and a let made there is lost with it. The state is kept
* in the const plot, which names in every other plot fall back to.
setplot const
let vhalf = vdd/2
let low = -vrange
let high = vrange
let step = 0
let laststep = nsteps + 3
let failed = 0

while step le laststep

  * next input
  * Steps 0 and 1 check the ends of the range, the next nsteps halve it, and the last two
  * are the delay probes.
  if step eq 0
    let vd = -vrange
  end
  if step eq 1
    let vd = vrange
  end
  if step gt 1 and step lt nsteps + 2
    let vd = (low + high)/2
  end
  if step eq nsteps + 2
    let vd = vprobe
  end
  if step eq nsteps + 3
    let vd = -vprobe
  end

  * one period
  let vp = vcm + vd/2
  let vm = vcm - vd/2
  alter vinp dc = $&vp
  alter vinm dc = $&vm
  tran 1p $&tper
  set run = $curplot
  meas tran outp_end find v(outp) at=$&tsample
  meas tran outm_end find v(outm) at=$&tsample

  * decision
  * A decision needs one output below vdd/2 and the other above. Close to the trip point
  * the latch may not have resolved by the sample, so the bisection goes by the output
  * that is lower, and only a split under vsplit counts as balanced.
  setplot const
  let outp_end = {$run}.outp_end
  let outm_end = {$run}.outm_end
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
  echo step $&step vdiff $&vd outp $&outp_end outm $&outm_end decision $&decision side $&side

  * range ends
  if step lt 2
    if decision ne 2*step - 1
      echo error: wrong or no decision at the end of the search range
      let failed = 1
      break
    end
  end

  * bisection
  * A balanced step can only sit on the trip point, as a symmetric netlist does at exactly
  * 0 V. The search stops there and keeps that input.
  if step gt 1 and step lt nsteps + 2
    if side eq 1
      let high = vd
    end
    if side eq -1
      let low = vd
    end
    if side eq 0
      let low = vd
      let high = vd
      let step = nsteps + 1
    end
  end

  * delay probes
  * The output that falls is timed, even when it is the wrong one.
  if step gt nsteps + 1
    if decision eq 0
      echo error: no decision at the probe input
      let failed = 1
      break
    end
    setplot $run
    meas tran tclk when v(clk)=$&vhalf rise=1
    meas tran tc when v(xdut.c)=$&vhalf rise=1
    meas tran td when v(xdut.d)=$&vhalf rise=1
    if decision eq 1
      meas tran tout when v(outp)=$&vhalf fall=1 from=$&tclock
    else
      meas tran tout when v(outm)=$&vhalf fall=1 from=$&tclock
    end
    setplot const
    let delay = {$run}.tout - {$run}.tclk
    let skew = {$run}.td - {$run}.tc
  end
  if step eq nsteps + 2
    let delay_pos = delay
    let skew_pos = skew
    let decision_pos = decision
  end
  if step eq nsteps + 3
    let delay_neg = delay
    let skew_neg = skew
    let decision_neg = decision
  end

  destroy $run
  let step = step + 1
end

* results
* skew is the time D rises after C
if failed eq 0
  let offset_mv = 1e3*(low + high)/2
  let resolution_mv = 1e3*(high - low)/2
  let delay_pos_ps = 1e12*delay_pos
  let delay_neg_ps = 1e12*delay_neg
  let skew_pos_ps = 1e12*skew_pos
  let skew_neg_ps = 1e12*skew_neg
  echo result offset_mv $&offset_mv resolution_mv $&resolution_mv delay_pos_ps $&delay_pos_ps decision_pos $&decision_pos skew_pos_ps $&skew_pos_ps delay_neg_ps $&delay_neg_ps decision_neg $&decision_neg skew_neg_ps $&skew_neg_ps
  quit 0
end
quit 1
.endc

.end
