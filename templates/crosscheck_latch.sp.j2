Latch regeneration from small imbalances
* Written by iguardmatch.sizing.crosscheck from crosscheck_latch.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

* Cross-coupled inverters with their loads
.subckt latch a b vdd
xna a b 0 0 sg13_lv_nmos w={{ wn }}u l={{ l }}u ng=1
xpa a b vdd vdd sg13_lv_pmos w={{ wp }}u l={{ l }}u ng=1
xnb b a 0 0 sg13_lv_nmos w={{ wn }}u l={{ l }}u ng=1
xpb b a vdd vdd sg13_lv_pmos w={{ wp }}u l={{ l }}u ng=1
cla a 0 {{ load }}
clb b 0 {{ load }}
.ends

* Inverter with input and output tied, for the metastable voltage
xnm meta meta 0 0 sg13_lv_nmos w={{ wn }}u l={{ l }}u ng=1
xpm meta meta vdd vdd sg13_lv_pmos w={{ wp }}u l={{ l }}u ng=1

vsupply vdd 0 {{ vdd }}
{% for index in range(imbalances | length) %}
x{{ index }} a_{{ index }} b_{{ index }} vdd latch
{%- endfor %}

{%- if metastable is not none %}

* Start each latch at the metastable voltage with its own imbalance
.ic{% for imbalance in imbalances %} v(a_{{ loop.index0 }})={{ metastable + imbalance / 2 }} v(b_{{ loop.index0 }})={{ metastable - imbalance / 2 }}{% endfor %}
{%- endif %}

.control
{%- if metastable is none %}
op
let metastable = v(meta)
print metastable
{%- else %}
tran {{ step }} {{ stop }} uic
{%- for index in range(imbalances | length) %}
let split_{{ index }} = v(a_{{ index }}) - v(b_{{ index }})
meas tran resolve_{{ index }} when split_{{ index }}={{ swing }} cross=1
{%- endfor %}
{%- endif %}
.endc
.end
