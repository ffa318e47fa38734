Mirror ratio over mismatch samples
* Written by iguardmatch.sizing.crosscheck from crosscheck_mirror.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}_mismatch
.option seed={{ seed }}
.temp {{ temp }}

* One sample: a diode fed by iref, the output's units with their drain held at the diode's voltage
* A PMOS mirror has its sources at the supply rail and draws iref out of the diode.
{%- set rail = "0" if polarity > 0 else "vdd" %}
.subckt sample out{{ " vdd" if polarity < 0 }}
xreference in in {{ rail }} {{ rail }} {{ device }} w={{ w }}u l={{ l }}u ng=1
{%- for unit in range(ratio) %}
xoutput{{ unit }} drain in {{ rail }} {{ rail }} {{ device }} w={{ w }}u l={{ l }}u ng=1
{%- endfor %}
{%- if polarity > 0 %}
iref 0 in {{ iref }}
{%- else %}
iref in 0 {{ iref }}
{%- endif %}
ehold out 0 in 0 1
vsense out drain 0
.ends
{%- if polarity < 0 %}
vsupply vdd 0 {{ vdd }}
{%- endif %}
{% for index in range(samples) %}
x{{ index }} out_{{ index }}{{ " vdd" if polarity < 0 }} sample
{%- endfor %}
{%- if polarity < 0 %}

* Start the PMOS diodes half way down the supply. From zero, one sample of the tt run with
* seed 1 met a singular matrix and needed gmin stepping.
.nodeset{% for index in range(samples) %} v(x{{ index }}.in)={{ vdd / 2 }}{% endfor %}
{%- endif %}

.control
op
{%- for index in range(samples) %}
let error_{{ index }} = {{ polarity }} * i(v.x{{ index }}.vsense) / ({{ ratio }} * {{ iref }}) - 1
print error_{{ index }}
{%- endfor %}
.endc
.end
