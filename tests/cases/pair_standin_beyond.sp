* Pair stand-in, balances just past both ends of the range
.param extra_a_cc=2.4f extra_b_cc=0 extra_a_id=0 extra_b_id=2.4f extra_a_dn=0 extra_b_dn=2.4f
.include pair_standin_cells.sp
