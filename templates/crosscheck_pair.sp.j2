Pair offset over mismatch samples
* Written by iguardmatch.sizing.crosscheck from crosscheck_pair.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}_mismatch
.option seed={{ seed }}
.temp {{ temp }}

* One sample: a pair whose gate difference is servoed until the drain currents are equal
* The limited gate drive leaves the servo no solution far from balance.
.subckt sample ga gb drain common
xa da ga 0 0 {{ device }} w={{ w }}u l={{ l }}u ng=1
xb db gb 0 0 {{ device }} w={{ w }}u l={{ l }}u ng=1
vsense_a drain da 0
vsense_b drain db 0
bdrive_a ga common v = 0.05*tanh(v(servo)/0.1)
bdrive_b gb common v = -0.05*tanh(v(servo)/0.1)
fservo_a servo 0 vsense_a 1
fservo_b 0 servo vsense_b 1
rservo servo 0 1e9
.ends

* Bias, negative for PMOS with source and body at 0
vdrain drain 0 {{ polarity * vds }}
vgate common 0 {{ polarity * vgs }}
{% for index in range(samples) %}
x{{ index }} ga_{{ index }} gb_{{ index }} drain common sample
{%- endfor %}

.control
op
{%- for index in range(samples) %}
let offset_{{ index }} = v(ga_{{ index }}) - v(gb_{{ index }})
print offset_{{ index }}
{%- endfor %}
.endc
.end
