# One cell that builds and one that its generator refuses

# The bias mirror of designs/primitives.toml under another name
[[cell]]
name = "repairs_good_mirror"
generator = "mirror"
kind = "n"
w_um = 2.0
l_um = 1.0
fingers = 2
ratio = 2

# One reference finger at 1:1 cannot share a centroid
[[cell]]
name = "repairs_bad_mirror"
generator = "mirror"
kind = "n"
w_um = 2.0
l_um = 1.0
fingers = 1
ratio = 1
