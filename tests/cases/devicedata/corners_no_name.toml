# A corner without name

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
process = "ss"
vdd = 1.2
temp = -40

