# Cells given as a number list, not as [[cell]] tables
cell = [3]
