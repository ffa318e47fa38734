Comparator offset cross-check: input steps about the offset in one transient
* Written by iguardmatch from offset_steps.sp.j2; do not edit.
* {{ steps | length }} steps of 2 cycles each, switched at CLK falling, never reset between them.
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u offset=0
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias, clock and inputs
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vclk clk 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
vinn inn 0 {vcm}
* INP sits at vcm+offset+step; the step changes at every other CLK falling edge
vstep step 0 pwl(0 {{ "%.6g" % steps[0] }}
{%- for k in range(1, steps | length) %}
+ {{ '{' }}{{ 2 * k }}*tclk-10p{{ '}' }} {{ "%.6g" % steps[k - 1] }} {{ '{' }}{{ 2 * k }}*tclk+10p{{ '}' }} {{ "%.6g" % steps[k] }}
{%- endfor %})
binp inp 0 v = {vcm} + {offset} + v(step)
xdut inp inn clk ibias outp outn vdd 0 {{ cell }}
cloadp outp 0 5f
cloadn outn 0 5f

* Values for the control block
vperiod ref_period 0 {tclk}

.options {{ options }}

.control
set noinit
let period = 0
let span = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}
let t = 0
let decision = 0

op
let period = v(ref_period)
save outp outn
let span = {{ 2 * (steps | length) }} * period
tran $&tstep $&span 0 $&tmax
let out = v(outp) - v(outn)

* Second decision of each step, 50 ps before CLK falls
{%- for k in range(steps | length) %}
let t = {{ 2 * k + 2 }} * period - 50p
meas tran decision find out at=$&t
echo decision_{{ k + 1 }} = $&decision
{%- endfor %}
.endc
.end
