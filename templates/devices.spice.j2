* {{ name }}: {{ description }}
* Written by iguardmatch.netlist from {{ source }}; do not edit.
.subckt {{ name }} {{ ports | join(' ') }}
{% for d in devices -%}
{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} {{ d.model }} w={{ um(d.w) }}u l={{ um(d.l) }}u ng=1 m={{ d.m }}
{% endfor -%}
.ends {{ name }}
