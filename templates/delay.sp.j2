Comparator delay at 1 mV after three cycles at the opposite full-scale input
* Written by iguardmatch from delay.sp.j2; do not edit.
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u overdrive=1m lead={tclk/2} edge=20p
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias and clock: low in the first half of each cycle
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vclk clk 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
vinn inn 0 {vcm}

* INP: 0 V for three cycles, +overdrive, 1.2 V for three cycles, -overdrive; each
* level starts lead before CLK rises
vinp inp 0 pwl(0 0
+ {3*tclk+tclk/2-lead} 0 {3*tclk+tclk/2-lead+edge} {vcm+overdrive}
+ {4*tclk+tclk/2-lead} {vcm+overdrive} {4*tclk+tclk/2-lead+edge} {vdd}
+ {7*tclk+tclk/2-lead} {vdd} {7*tclk+tclk/2-lead+edge} {vcm-overdrive})
xdut inp inn clk ibias outp outn vdd 0 {{ cell }}
cloadp outp 0 5f
cloadn outn 0 5f

* Values for the control block
vperiod ref_period 0 {tclk}
vhalf ref_half 0 {vdd/2}

.options {{ options }}

.control
set noinit
let period = 0
let half = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}
let span = 0
let t = 0
let plus = 0
let minus = 0
let rise_plus = 0
let rise_minus = 0
let out_plus = 0
let out_minus = 0
let delay_plus_ps = 0
let delay_minus_ps = 0
let delay_ps = 0
let correct = 0

op
let period = v(ref_period)
let half = v(ref_half)
save clk outp outn inp
let span = 8 * period
tran $&tstep $&span 0 $&tmax

* Decisions at the end of the fourth and eighth cycles
let out = v(outp) - v(outn)
let t = 4 * period - 50p
meas tran plus find out at=$&t
let t = 8 * period - 50p
meas tran minus find out at=$&t
let correct = (plus gt 0) and (minus lt 0)
echo correct = $&correct

* Delay from CLK rising to the rising output, both through half the supply
if correct
  let t = 3 * period
  meas tran rise_plus when v(clk)=$&half rise=1 from=$&t
  meas tran out_plus when v(outp)=$&half rise=1 from=$&t
  let t = 7 * period
  meas tran rise_minus when v(clk)=$&half rise=1 from=$&t
  meas tran out_minus when v(outn)=$&half rise=1 from=$&t
  let delay_plus_ps = (out_plus - rise_plus) * 1e12
  let delay_minus_ps = (out_minus - rise_minus) * 1e12
  let delay_ps = delay_plus_ps
  if delay_minus_ps gt delay_plus_ps
    let delay_ps = delay_minus_ps
  end
  echo delay_plus_ps = $&delay_plus_ps
  echo delay_minus_ps = $&delay_minus_ps
  echo delay_ps = $&delay_ps
end
.endc
.end
