Diode-loaded node, small current step
* Written by iguardmatch.sizing.crosscheck from crosscheck_settling.sp.j2; do not edit.
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

* PMOS diode load fed by the stage's current
xload out out vdd vdd sg13_lv_pmos w={{ wp }}u l={{ lp }}u ng=1
ibias out 0 {{ current }}
cload out 0 {{ load }}
vsupply vdd 0 {{ vdd }}

* Step of extra sink current
istep out 0 pwl(0 0 {{ start }} 0 {{ start + rise }} {{ step_current }})

.control
tran {{ step }} {{ stop }}
meas tran before find v(out) at={{ start }}
meas tran after find v(out) at={{ stop }}
let level = before + {{ fraction }} * (after - before)
meas tran settle when v(out)=$&level cross=1
.endc
.end
