* balance test pair, extracted with R alone
.subckt pair GA GB DA DB S VSS
X0 DA__t0 GA S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 S GB DB__t0 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Rw0 DA DA__t0 15.3626
Rw1 DB DB__t0 14.4363
.ends pair
