Operating points of {{ device }} at corner {{ corner }}
* Written by iguardmatch.sizing.devicedata from devicedata.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

* Gate and drain sources
* The PMOS sources are turned round, so both sweeps run over magnitudes.
{%- if pmos %}
vgs 0 g 0
vds 0 d 0
{%- else %}
vgs g 0 0
vds d 0 0
{%- endif %}

* One single-finger device a width and length
{%- for width, length in sizes %}
xm{{ loop.index }} d g 0 0 {{ device }} w={{ width }}u l={{ length }}u ng=1
{%- endfor %}

.dc vgs {{ vgs | join(' ') }} vds {{ vds | join(' ') }}
.save v(g) v(d) {{ vectors | join(' ') }}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {{ output }} v(g) v(d) {{ vectors | join(' ') }}
.endc
.end
