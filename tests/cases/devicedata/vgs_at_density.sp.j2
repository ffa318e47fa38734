Gate voltage of {{ device }} at one drain current
* Written by the operating-point table tests from vgs_at_density.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

* Gate and drain sources
* The PMOS sources are turned round, so the sweep and the drain bias are magnitudes.
{%- if pmos %}
vgs 0 g 0
vds 0 d dc {{ vds }}
{%- else %}
vgs g 0 0
vds d 0 dc {{ vds }}
{%- endif %}
xm1 d g 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1

.control
dc vgs 0 1.2 0.001
let gate = abs(v(g))
let drain = abs(i(vds))
meas dc vgs_at find gate when drain={{ current }}
.endc
.end
