# A finger array whose width is not a number
[[cell]]
name = "igm_case_garbled_width"
generator = "fingers"
kind = "n"
w_um = "one"
l_um = 0.13
fingers = 4
