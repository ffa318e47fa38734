* Pair stand-in, DA of the centroid pair and DB of the interdigitated pair loaded
.param extra_a_cc=0.5f extra_b_cc=0 extra_a_id=0 extra_b_id=0.2f
.include pair_standin_cells.sp
