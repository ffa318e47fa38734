* Mirror stand-in cells
* Each device is a linear current sink gm (V(IN) - V(source) - v0) (1 + lambda Vds), with
* its source tied to S through its own resistor. A resistor of 1 mohm stands for none, because
* ngspice sets a zero resistor to 1e-12 ohm and the solution loses its accuracy.
.param gm=50u

.subckt igm_mirror IN OUT S VSS
bref IN sref i = gm * (v(IN) - v(sref) - v0_simple) * (1 + lambda * v(IN, sref))
bout OUT sout i = n_simple * gm * (v(IN) - v(sout) - v0_simple) * (1 + lambda * v(OUT, sout))
rref sref S {rref_simple}
rout sout S {rout_simple}
.ends igm_mirror

.subckt igm_mirror_cascode IN OUT S VSS
bref IN sref i = gm * (v(IN) - v(sref) - v0_cascode) * (1 + lambda * v(IN, sref))
bout OUT sout i = n_cascode * gm * (v(IN) - v(sout) - v0_cascode) * (1 + lambda * v(OUT, sout))
rref sref S {rref_cascode}
rout sout S {rout_cascode}
.ends igm_mirror_cascode
