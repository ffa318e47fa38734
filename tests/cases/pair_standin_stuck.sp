* Pair stand-in, DB of the interdigitated pair too heavy to reach the crossing level
.param extra_a_cc=0.5f extra_b_cc=0 extra_a_id=0 extra_b_id=1p extra_a_dn=0.5f extra_b_dn=0
.include pair_standin_cells.sp
