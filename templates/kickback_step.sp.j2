Comparator kickback at INN behind 10 kohm and 200 fF while INP steps full scale
* Written by iguardmatch from kickback_step.sp.j2; do not edit.
{%- set pattern = ["low", "low", "low", "above", "high", "high", "high", "below"] * 2 %}
{%- set levels = {"low": "0", "above": "{vcm+overdrive}", "high": "{vdd}", "below": "{vcm-overdrive}"} %}
{%- set skip = 2 %}
{%- set operating_points = operating_points | default(false) %}
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u overdrive=1m edge=20p
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias and clock: low in the first half of each cycle
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
{%- if operating_points %}
vclk clk 0 dc 0
{%- else %}
vclk clk 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
{%- endif %}

* INN behind the reference network; vref also gives the control block the threshold
vref ref 0 {vcm}
rinn ref inn 10k
cinn inn 0 200f
{%- if operating_points %}

* INP stiff, set by the control block
vinp inp 0 dc 0
{%- else %}

* INP stiff: 0 V, +overdrive, full scale, -overdrive, each level switched at a CLK falling edge
vinp inp 0 pwl(0 {{ levels[pattern[0]] }}
{%- for k in range(1, pattern | length) %}
{%- if pattern[k] != pattern[k - 1] %}
+ {{ '{' }}{{ k }}*tclk{{ '}' }} {{ levels[pattern[k - 1]] }} {{ '{' }}{{ k }}*tclk+edge{{ '}' }} {{ levels[pattern[k]] }}
{%- endif %}
{%- endfor %})
{%- endif %}
xdut inp inn clk ibias outp outn vdd 0 {{ cell }}
cloadp outp 0 5f
cloadn outn 0 5f

* Values for the control block
vperiod ref_period 0 {tclk}
vfull ref_full 0 {vdd}
vstep ref_overdrive 0 {overdrive}

.options {{ options }}

.control
set noinit
{%- if operating_points %}
let level = 0
let value = 0
let threshold = 0
let full = 0
let overdrive = 0
op
let threshold = v(ref)
let full = v(ref_full)
let overdrive = v(ref_overdrive)
{%- for name in ["low", "above", "high", "below"] %}

* INP {{ name }}, CLK low
{%- if name == "low" %}
let level = 0
{%- elif name == "above" %}
let level = threshold + overdrive
{%- elif name == "high" %}
let level = full
{%- else %}
let level = threshold - overdrive
{%- endif %}
alter vinp dc = $&level
op
{%- for node, vector in nodes %}
let value = {{ vector }}
echo {{ name }}_v_{{ node }} = $&value
{%- endfor %}
{%- for instance, device in instances %}
let value = @n.xdut.{{ instance | lower }}.n{{ device }}[ids]
echo {{ name }}_id_{{ instance | lower }} = $&value
let value = @n.xdut.{{ instance | lower }}.n{{ device }}[vth]
echo {{ name }}_vth_{{ instance | lower }} = $&value
{%- endfor %}
{%- endfor %}

* INP above the threshold, CLK high: the double-tail gates' threshold with their tail at ground
let level = threshold + overdrive
alter vinp dc = $&level
alter vclk dc = $&full
op
{%- for instance, device in clocked %}
let value = @n.xdut.{{ instance | lower }}.n{{ device }}[vth]
echo clocked_vth_{{ instance | lower }} = $&value
{%- endfor %}
{%- else %}
let period = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}
let span = 0
let start = 0
let up = 0
let down = 0
let kickback_up_mv = 0
let kickback_down_mv = 0
let kickback_mv = 0

op
let period = v(ref_period)
save inn ref
let span = {{ pattern | length }} * period
tran $&tstep $&span 0 $&tmax

* Peaks of INN against the threshold after the first {{ skip }} cycles
let deviation = v(inn) - v(ref)
let start = {{ skip }} * period
meas tran up max deviation from=$&start to=$&span
meas tran down min deviation from=$&start to=$&span
let kickback_up_mv = up * 1e3
let kickback_down_mv = -down * 1e3
let kickback_mv = kickback_up_mv
if kickback_down_mv gt kickback_up_mv
  let kickback_mv = kickback_down_mv
end
echo kickback_up_mv = $&kickback_up_mv
echo kickback_down_mv = $&kickback_down_mv
echo kickback_mv = $&kickback_mv
{%- endif %}
.endc
.end
