# A process the kit does not have

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "xx"
process = "xx"
vdd = 1.2
temp = 27

