* balance test pair, cut short before .ends
.subckt pair GA GB DA DB S VSS
X0 DA GA S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 S GB DB VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Cw0 DA S 8e-16
