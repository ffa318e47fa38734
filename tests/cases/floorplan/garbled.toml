# A design file cut off in the middle of a table
name = "igm_comparator"
input_stage = "split_tail"
[stage.split_tail
bias = {w = 5.0, l = 
