# The cell list of the primitives' sign-off configuration without its dense cells

[library]
cells = ["igm_fingers_n", "igm_fingers_p", "igm_fingers_n_wide", "igm_fingers_n_narrow",
         "igm_ring_substrate", "igm_ring_nwell", "igm_ring_substrate_wide",
         "igm_pair_interdigitated", "igm_pair_centroid", "igm_pair_centroid_rows",
         "igm_pair_centroid_p", "igm_pair_centroid_large",
         "igm_mirror", "igm_mirror_cascode", "igm_mirror_p"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
parasitics = "rc"

