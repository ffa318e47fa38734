* Mismatch parameters with a line cut short
.param mm_nmos_vth = 3.9e-3
.param mm_nmos_beta =
.param mm_pmos_vth = 2.2e-3
