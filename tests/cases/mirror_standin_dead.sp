* Mirror stand-in, no current in the output of igm_mirror and a reverse current in that of igm_mirror_cascode
.param lambda=0
.param v0_simple=0.4 n_simple=0 rref_simple=1m rout_simple=1m
.param v0_cascode=0.4 n_cascode=-1m rref_cascode=1m rout_cascode=1m
.include mirror_standin_cells.sp
