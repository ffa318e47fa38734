Comparator operating point at the second decision
* Written by iguardmatch from operating.sp.j2; do not edit.
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u vin=0
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias, clock and inputs as in the offset deck, INP held at the offset
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vclk clk 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
vinn inn 0 {vcm}
vinp inp 0 {vcm+vin}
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
let span = 0
let t = 0
let decision_time = 0
let decision_ps = 0
let found = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}

op
let period = v(ref_period)
let half = v(ref_half)
save xdut.din xdut.dip
{%- for name, model in devices %}
save @n.xdut.{{ name | lower }}.n{{ model }}[gm] @n.xdut.{{ name | lower }}.n{{ model }}[ids]
{%- endfor %}
let span = 2 * period
tran $&tstep $&span 0 $&tmax

* Find the first-stage nodes half way down in the second evaluation
let first_stage = (v(xdut.din) + v(xdut.dip)) / 2
let t = 1.5 * period
meas tran decision_time when first_stage=$&half fall=1 from=$&t
let decision_ps = (decision_time - t) * 1e12
echo decision_ps = $&decision_ps

* Read each device's gm and drain current at that instant
{%- for name, model in devices %}
{%- for quantity in ("gm", "ids") %}
let opvalue = @n.xdut.{{ name | lower }}.n{{ model }}[{{ quantity }}]
meas tran found find opvalue at=$&decision_time
echo {{ quantity }}_{{ name | lower }} = $&found
{%- endfor %}
{%- endfor %}
.endc
.end
