* Pair stand-in, DB of the centroid pair and DA of the interdigitated pair loaded
.param extra_a_cc=0 extra_b_cc=0.5f extra_a_id=0.2f extra_b_id=0
.include pair_standin_cells.sp
