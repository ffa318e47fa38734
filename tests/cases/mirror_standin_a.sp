* Mirror stand-in, 200 ohm on the output of igm_mirror and 500 ohm on the reference of igm_mirror_cascode
.param lambda=0
.param v0_simple=0.4 n_simple=2 rref_simple=1m rout_simple=200
.param v0_cascode=0.4 n_cascode=2 rref_cascode=500 rout_cascode=1m
.include mirror_standin_cells.sp
