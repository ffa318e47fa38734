# written by python3 -m iguardmatch.sizing.offset_split --write; do not edit
design = "igm_comparator"
stage = "split_tail
corner = "tt"
