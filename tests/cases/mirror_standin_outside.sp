* Mirror stand-in, IN 10 mV below 0 in igm_mirror and 10 mV above vdd in igm_mirror_cascode
.param lambda=0
.param v0_simple=-0.11 n_simple=2 rref_simple=1m rout_simple=1m
.param v0_cascode=1.11 n_cascode=2 rref_cascode=1m rout_cascode=1m
.include mirror_standin_cells.sp
