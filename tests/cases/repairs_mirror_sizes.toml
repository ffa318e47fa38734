# Mirrors that two-finger units cannot balance, drawn in one-finger units
#
# Sizes are in microns, as in designs/primitives.toml.

# 1:1, two reference fingers: units O R R O
[[cell]]
name = "repairs_mirror_two_one"
generator = "mirror"
kind = "n"
w_um = 1.0
l_um = 0.5
fingers = 2
ratio = 1

# 1:3, two reference fingers: units O O R O O R O O
[[cell]]
name = "repairs_mirror_two_three"
generator = "mirror"
kind = "n"
w_um = 1.0
l_um = 0.5
fingers = 2
ratio = 3

# 1:1, six reference fingers: units O R O R O R R O R O R O
[[cell]]
name = "repairs_mirror_six_one"
generator = "mirror"
kind = "n"
w_um = 1.0
l_um = 0.5
fingers = 6
ratio = 1

# 1:1 in the order that the user gives
[[cell]]
name = "repairs_mirror_order"
generator = "mirror"
kind = "n"
w_um = 1.0
l_um = 0.5
fingers = 2
ratio = 1
order = "ROOR"

# PMOS cascode at 1:1, two reference fingers: both rows O R R O
[[cell]]
name = "repairs_mirror_cascode"
generator = "mirror"
kind = "p"
w_um = 1.0
l_um = 0.5
fingers = 2
ratio = 1
cascode = true
