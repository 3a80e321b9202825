* setup sweep of lpflow_inputisolatch_1, D @EDGE@ against SLEEP_B falling, at @VDD@ V and @TEMPERATURE@ C
@MODELS@
.include @NETLIST@
.option noinit @OPTIONS@
.temp @TEMPERATURE@

vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0
vd d 0 pwl(0 @OLD@ 1 @OLD@)
vsleep_b sleep_b 0 pwl(0 @VDD@ 1 @VDD@)
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
cload q 0 @LOAD@

.control
* levels and timing, each ramp the 20 % to 80 % slew over 0.6
let vdd = @VDD@
let old = @OLD@
let new = @NEW@
let half = vdd / 2
let band = 0.1 * vdd
let data_ramp = @SLEW@ / 0.6
let sleep_ramp = @SLEW@ / 0.6
let close = 1.2n
let stop = 5n

* Make every vector that outlives a transient here, in the const plot, because one first made
* after a tran is lost with its plot at destroy all.
let reference = 0
let limit = 0
let setup = 0
let found = 0
let final = 0
let delay = 0
let passed = 0

* unconstrained D to Q delay with SLEEP_B held high
let data_start = close - data_ramp / 2
let data_end = close + data_ramp / 2
alter @vd[pwl] = [ 0 $&old $&data_start $&old $&data_end $&new 1 $&new ]
tran 1p $&stop
meas tran reference trig v(d) val=$&half @EDGE@=1 targ v(q) val=$&half @EDGE@=1
let limit = 1.1 * reference
destroy all

* close the latch at 1.2 ns, late enough for a D edge 1 ns before it
let sleep_start = close - sleep_ramp / 2
let sleep_end = close + sleep_ramp / 2
alter @vsleep_b[pwl] = [ 0 $&vdd $&sleep_start $&vdd $&sleep_end 0 1 0 ]

* Step the setup time up from -0.5 ns by 20 ps. At the first pass, step back one coarse step and go on
* by 1 ps, so the first pass of the fine steps is the least setup time on a 1 ps grid.
let coarse = 20p
let fine = 1p
let step = coarse
let value = -0.5n
while value le 1n
  let data_start = close - value - data_ramp / 2
  let data_end = close - value + data_ramp / 2
  alter @vd[pwl] = [ 0 $&old $&data_start $&old $&data_end $&new 1 $&new ]
  tran 1p $&stop

  * measure Q's final level, then its delay if it reached the new rail
  meas tran final find v(q) at=$&stop
  let delay = 0
  let passed = 0
  if abs(final - new) le band
    meas tran delay trig v(d) val=$&half @EDGE@=1 targ v(q) val=$&half @EDGE@=1
    if delay le limit
      let passed = 1
    end
  end
  echo "step $&step $&value $&delay $&final $&passed"
  destroy all

  * take the fine pass, or go back to the last coarse failure
  if passed eq 1
    if step eq fine
      let setup = value
      let found = 1
      break
    end
    let value = value - coarse
    let step = fine
  end
  let value = value + step
end

if found eq 1
  print reference setup
else
  echo "no setup time between -0.5 ns and 1 ns"
end
.endc
.end
