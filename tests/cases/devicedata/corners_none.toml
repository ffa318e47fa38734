# No corners

kind = "analog"

[[spec]]
name = "area"
max = 600
