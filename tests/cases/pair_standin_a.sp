* Pair stand-in, DA of the centroid pair, DB of the interdigitated pair and DB of the dense pair loaded
.param extra_a_cc=0.5f extra_b_cc=0 extra_a_id=0 extra_b_id=0.2f extra_a_dn=0 extra_b_dn=0.3f
.include pair_standin_cells.sp
