# A finger array without its device kind
[[cell]]
name = "igm_case_no_kind"
generator = "fingers"
w_um = 1.0
l_um = 0.13
fingers = 4
