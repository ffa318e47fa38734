# A ring whose enclosed array is a number, not a table
[[cell]]
name = "igm_case_encloses_number"
generator = "ring"
ring = "substrate"
encloses = 3
