Comparator offset: streaming ramp, bisection at the second decision, confirmation
* Written by iguardmatch from offset.sp.j2; do not edit.
{%- set levels = 13 %}
{%- set ramp_start, ramp_step = -60e-3, 10e-3 %}
* {{ levels }} ramp cycles, then {{ steps }} bisection steps and 2 confirmations of 2 cycles each,
* and 2 cycles more where the bisection ends next to an edge of its interval.
{%- if widen %}
* The bisection runs over the ramp's interval widened by {{ widen }} of a ramp step each side.
{%- else %}
* The bisection runs over the ramp's interval, between the two levels where the decision changed.
{%- endif %}
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u vin=0 ramp=1
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias, clock and inputs
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vclk clk 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
vinn inn 0 {vcm}
* The ramp steps 10 mV at each CLK falling edge; with ramp=0 INP sits at vcm+vin
vstair stair 0 pwl(0 {{ ramp_start }}
{%- for k in range(1, levels) %}
+ {{ '{' }}{{ k }}*tclk-10p{{ '}' }} {{ "%.4g" % (ramp_start + (k - 1) * ramp_step) }} {{ '{' }}{{ k }}*tclk+10p{{ '}' }} {{ "%.4g" % (ramp_start + k * ramp_step) }}
{%- endfor %})
binp inp 0 v = {vcm} + {vin} + {ramp}*v(stair)
xdut inp inn clk ibias outp outn vdd 0 {{ cell }}
cloadp outp 0 5f
cloadn outn 0 5f

* Values for the control block
vperiod ref_period 0 {tclk}
vhalf ref_vdd 0 {vdd}

.options {{ options }}

.control
set noinit

* Declare the state before the first run, so that it lives in the constant plot
let period = 0
let supply = 0
let span = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}
let k = 0
let t = 0
let t_bisect = 0
let t_confirm = 0
let previous = 0
let first = 0
let d = 0
let changes = 0
let cross = -1
let low = 0
let high = 0
let mid = 0
let decision = 0
let bad = 0
let plus = 0
let minus = 0
let offset = 0
let offset_mv = 0
let edge_low = 0
let edge_high = 0
let at_edge = 0
let expected = 0
let confirmed = 0

op
let period = v(ref_period)
let supply = v(ref_vdd)
save outp outn

* Ramp: one decision a cycle, never reset
let span = {{ levels }} * period
tran $&tstep $&span 0 $&tmax
let out = v(outp) - v(outn)
let k = 0
while k < {{ levels }}
  let t = (k + 1) * period - 50p
  meas tran decision find out at=$&t
  let d = decision gt 0
  if k gt 0
    if d ne previous
      let changes = changes + 1
      let cross = k
    end
  else
    let first = d
  end
  let previous = d
  let k = k + 1
end
echo ramp_changes = $&changes

* The decision must go from OUTN to OUTP exactly once inside the ramp
if changes eq 1
  if first eq 0
    let low = {{ ramp_start }} + (cross - 1 - {{ widen }}) * {{ ramp_step }}
    let high = low + {{ 1 + 2 * widen }} * {{ ramp_step }}
    let offset_mv = low * 1e3
    echo interval_low_mv = $&offset_mv
  else
    let bad = 1
  end
else
  let bad = 1
end

* Bisection: alterparam, reset and two cycles, second decision
alterparam ramp = 0
let span = 2 * period
let t_bisect = span - 50p
let t_confirm = span - 50p
let k = 0
while k < {{ steps }}
  if bad eq 0
    let mid = (low + high) / 2
    alterparam vin = $&mid
    reset
    tran $&tstep $&span 0 $&tmax
    let out = v(outp) - v(outn)
    meas tran decision find out at=$&t_bisect
    if decision gt 0
      let high = mid
    else
      let low = mid
    end
  end
  let k = k + 1
end

* The bisection must not leave the ramp's interval. Where it ends next to an edge, a
* step at the edge itself, from a reset, must not decide against the ramp's level
* there, or the offset lies outside the interval. An end next to an edge alone says
* nothing, because a level can lie within the last step of the offset, and an edge
* step left undecided (outputs within half the supply) has the offset at the edge.
if bad eq 0
  let offset = (low + high) / 2
  let offset_mv = offset * 1e3
  echo bisection_mv = $&offset_mv
  let edge_low = {{ ramp_start }} + (cross - 1 - {{ widen }}) * {{ ramp_step }}
  let edge_high = edge_low + {{ 1 + 2 * widen }} * {{ ramp_step }}
  let at_edge = 0
  if low eq edge_low
    let at_edge = 1
    let mid = edge_low
    let expected = 0
  end
  if high eq edge_high
    let at_edge = 1
    let mid = edge_high
    let expected = 1
  end
  if at_edge eq 1
    alterparam vin = $&mid
    reset
    tran $&tstep $&span 0 $&tmax
    let out = v(outp) - v(outn)
    meas tran decision find out at=$&t_bisect
    echo edge_decision = $&decision
    if expected eq 0
      if decision gt supply / 2
        let bad = 1
      end
    else
      if decision lt -supply / 2
        let bad = 1
      end
    end
  end
end

* Confirmation 0.1 mV either side, second decisions
if bad eq 0
  let mid = offset + 0.1e-3
  alterparam vin = $&mid
  reset
  tran $&tstep $&span 0 $&tmax
  let out = v(outp) - v(outn)
  meas tran plus find out at=$&t_confirm
  let mid = offset - 0.1e-3
  alterparam vin = $&mid
  reset
  tran $&tstep $&span 0 $&tmax
  let out = v(outp) - v(outn)
  meas tran minus find out at=$&t_confirm
  let confirmed = (plus gt 0) and (minus lt 0)
  echo offset_mv = $&offset_mv
  echo confirmed = $&confirmed
end
.endc
.end
