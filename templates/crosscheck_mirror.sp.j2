Mirror ratio over mismatch samples
* Written by iguardmatch.sizing.crosscheck from crosscheck_mirror.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}_mismatch
.option seed={{ seed }}
.temp {{ temp }}

* One sample: a diode fed by iref, the output's units with their drain held at the diode's voltage
.subckt sample out
xreference in in 0 0 sg13_lv_nmos w={{ w }}u l={{ l }}u ng=1
{%- for unit in range(ratio) %}
xoutput{{ unit }} drain in 0 0 sg13_lv_nmos w={{ w }}u l={{ l }}u ng=1
{%- endfor %}
iref 0 in {{ iref }}
ehold out 0 in 0 1
vsense out drain 0
.ends
{% for index in range(samples) %}
x{{ index }} out_{{ index }} sample
{%- endfor %}

.control
op
{%- for index in range(samples) %}
let error_{{ index }} = i(v.x{{ index }}.vsense) / ({{ ratio }} * {{ iref }}) - 1
print error_{{ index }}
{%- endfor %}
.endc
.end
