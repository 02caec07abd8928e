nand2_comparator offset from a slow differential ramp, a second measurement beside the offset bench

* models and netlist, set by the test
.include models.spice
.include comparator.spice

.option method=gear

.param vdd=1.8
.param vcm=0.9
.param cload=10f
.param teval=0.5n
.param tover=50p
.param thold=0.45n
.param treset=1n
.param tedge=20p
.param tper='teval+tover+thold+treset'

* The ramp runs from vstart to vstop over ncycles decisions, 0.5 mV a cycle, so that the
* input moves 0.125 mV during an evaluation.
.param vstart=-20m
.param vstop=20m
.param ncycles=80
.param tramp='ncycles*tper'

Vsupply vdd 0 {vdd}
Vclock clk 0 pulse(0 {vdd} {treset-tedge/2} {tedge} {tedge} {teval+tover-tedge} {tper})
Vclockn clkn 0 pulse(0 {vdd} {treset+teval-tedge/2} {tedge} {tedge} {tover+thold-tedge} {tper})
Vramp ramp 0 pwl(0 {vstart} {tramp} {vstop})
Binp inp 0 v = vcm + v(ramp)/2
Binm inm 0 v = vcm - v(ramp)/2

xdut inp inm clk clkn outp outm vdd 0 nand2_comparator
Cloadp outp 0 {cload}
Cloadm outm 0 {cload}

.csparam vdd='vdd'
.csparam tper='tper'
.csparam treset='treset'
.csparam tedge='tedge'
.csparam ncycles='ncycles'
.csparam tramp='tramp'

.control
set num_threads=1
tran 5p $&tramp
set run = $curplot

* Each cycle's decision is read just before CLKN falls; the input of a cycle is the
* ramp's value when CLK rises. The offset is midway between the last cycle that
* decided minus and the first that decided plus; any later minus is an error.
setplot const
let vhalf = vdd/2
let last_minus = -1
let first_plus = -1
let failed = 0
let slot = 0
while slot lt ncycles
  let tsample = (slot + 1)*tper - tedge
  setplot $run
  meas tran p find v(outp) at=$&tsample
  meas tran m find v(outm) at=$&tsample
  setplot const
  let p = {$run}.p
  let m = {$run}.m
  if p lt vhalf and m gt vhalf
    if first_plus lt 0
      let first_plus = slot
    end
  else
    if m lt vhalf and p gt vhalf
      if first_plus ge 0
        echo error: cycle $&slot decided minus after the ramp had crossed
        let failed = 1
      end
      let last_minus = slot
    else
      echo error: cycle $&slot did not decide
      let failed = 1
    end
  end
  let slot = slot + 1
end

if failed eq 0 and last_minus ge 0 and first_plus gt 0
  let t_minus = last_minus*tper + treset
  let t_plus = first_plus*tper + treset
  setplot $run
  meas tran v_minus find v(ramp) at=$&t_minus
  meas tran v_plus find v(ramp) at=$&t_plus
  setplot const
  let offset_ramp_mv = ({$run}.v_minus + {$run}.v_plus)/2/1e-3
  echo offset_ramp_mV = $&offset_ramp_mv
  quit 0
end
echo error: the ramp did not cross the trip point once
quit 1
.endc

.end
