# A cell entry without a name
[[cell]]
generator = "fingers"
kind = "n"
w_um = 1.0
l_um = 0.13
fingers = 4
