* Mirror stand-in without an operating point
* The reference devices step from 0 to 10 uA at 0.5 V, so no voltage of IN takes 5 uA.
.subckt igm_mirror IN OUT S VSS
bref IN S i = v(IN, S) > 0.5 ? 10u : 0
bout OUT S i = v(IN, S) > 0.5 ? 20u : 0
.ends igm_mirror

.subckt igm_mirror_cascode IN OUT S VSS
bref IN S i = v(IN, S) > 0.5 ? 10u : 0
bout OUT S i = v(IN, S) > 0.5 ? 20u : 0
.ends igm_mirror_cascode
