Diode-loaded node, small current step
* Written by iguardmatch.sizing.crosscheck from crosscheck_settling.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

* Diode load fed by the stage's current, a PMOS from the supply or an NMOS to ground
{%- if polarity < 0 %}
xload out out vdd vdd {{ device }} w={{ w }}u l={{ l }}u ng=1
ibias out 0 {{ current }}
{%- else %}
xload out out 0 0 {{ device }} w={{ w }}u l={{ l }}u ng=1
ibias vdd out {{ current }}
{%- endif %}
cload out 0 {{ load }}
vsupply vdd 0 {{ vdd }}

* Step of extra diode current
{%- if polarity < 0 %}
istep out 0 pwl(0 0 {{ start }} 0 {{ start + rise }} {{ step_current }})
{%- else %}
istep vdd out pwl(0 0 {{ start }} 0 {{ start + rise }} {{ step_current }})
{%- endif %}

.control
tran {{ step }} {{ stop }}
meas tran before find v(out) at={{ start }}
meas tran after find v(out) at={{ stop }}
let level = before + {{ fraction }} * (after - before)
meas tran settle when v(out)=$&level cross=1
.endc
.end
