* Mirror stand-in, both devices of each cell with an output slope of 0.2 per volt
.param lambda=0.2
.param v0_simple=0.4 n_simple=2 rref_simple=1m rout_simple=1m
.param v0_cascode=0.4 n_cascode=2 rref_cascode=1m rout_cascode=1m
.include mirror_standin_cells.sp
