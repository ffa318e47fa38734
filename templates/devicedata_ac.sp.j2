Gate, drain and gate-drain capacitances of {{ device }} by AC
* Written by the operating-point table tests from devicedata_ac.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

* Gate drive on one device, drain drive on a second
* The PMOS sources are turned round, so the bias values are magnitudes.
{%- for name, node, bias, drive in [("vg1", "g1", vgs, True), ("vd1", "d1", vds, False),
                                    ("vg2", "g2", vgs, False), ("vd2", "d2", vds, True)] %}
{{ name }} {% if pmos %}0 {{ node }}{% else %}{{ node }} 0{% endif %} dc {{ bias }}{% if drive %} ac 1{% endif %}
{%- endfor %}
xm1 d1 g1 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
xm2 d2 g2 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1

.control
ac lin 1 {{ frequency }} {{ frequency }}
let cg_ac = -imag(i(vg1)) / (2 * pi * {{ frequency }})
let cd_ac = -imag(i(vd2)) / (2 * pi * {{ frequency }})
let cgd_ac = imag(i(vg2)) / (2 * pi * {{ frequency }})
let cdg_ac = imag(i(vd1)) / (2 * pi * {{ frequency }})
print cg_ac cd_ac cgd_ac cdg_ac
.endc
.end
