# Cells that their generators refuse, one of each kind
#
# Each refusal must name the cell of this file, not the inner cell that the
# generator draws under a suffixed name.

# A common-centroid pair needs an even finger count
[[cell]]
name = "repairs_refused_pair"
generator = "pair"
kind = "n"
w_um = 1.0
l_um = 0.5
fingers = 3

# One reference finger at 1:1 cannot share a centroid
[[cell]]
name = "repairs_refused_mirror"
generator = "mirror"
kind = "n"
w_um = 1.0
l_um = 0.5
fingers = 1
ratio = 1

# A gate shorter than Gat.a inside a ring
[[cell]]
name = "repairs_refused_array"
generator = "ring"
ring = "substrate"
encloses = { kind = "n", w_um = 1.0, l_um = 0.1, fingers = 2 }

# The same gate in a finger array of its own
[[cell]]
name = "repairs_refused_fingers"
generator = "fingers"
kind = "n"
w_um = 1.0
l_um = 0.1
fingers = 2
