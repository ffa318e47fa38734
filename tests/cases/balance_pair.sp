* balance test pair, two cells in the extracted format
.subckt pair_a_heavy GA GB DA DB S VSS
X0 DA__t0 GA S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 S GB DB__t0 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 DA__t1 GA S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X3 DB__t1 GB DB__t1 VSS sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=2u l=1u pre_layout=0
Rw0 DA DA__t0 15.3626
Rw1 DA DA__t1 15.3626
Rw2 DB DB__t0 14.4363
Rw3 DB DB__t1 14.4363
Rw4 DAX DAX__t0 3.1
Cw0 DA__t0 DB__t0 1.7e-15
Cw1 DA__t1 DB 3e-16
Cw2 DA__t0 S 1.2e-15
Cw3 DA__t1 VSS 4e-16
Cw4 DA__t0 DAX__t0 5e-17
Cw5 DA__t0 DA__t1 9e-16
Cw6 DB__t0 S 1.1e-15
Cw7 DB__t1 VSS 0.25f
Cw8 DAX__t0 VSS 3e-16
Cw9 S VSS 2e-15
Cw10 GA DB__t1 2e-17
.ends pair_a_heavy
.subckt pair_b_heavy GA GB DA DB S VSS
X0 DA__t0 GA S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 S GB DB__t0 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Rw0 DA DA__t0 15.3626
Rw1 DB DB__t0 14.4363
Cw0 DA DB 5e-16
Cw1 DA__t0 S 8e-16
Cw2 DB__t0 S 9e-16
Cw3 DB__t0 VSS 1.5e-16
.ends pair_b_heavy
