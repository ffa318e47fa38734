* Pair stand-in, balances just inside both ends of the range
.param extra_a_cc=0 extra_b_cc=2.2f extra_a_id=2.2f extra_b_id=0 extra_a_dn=2.2f extra_b_dn=0
.include pair_standin_cells.sp
