* cascode_core, extracted by Magic
.subckt cascode_core gp gn vg2 dp dn vss
X0 d1p__label2xt0 gp__label4xt0 vss__label7xt0 vss__label7xt1 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 rfmode=1
X1 vss__label7xt2 gn__label5xt0 d1n__label3xt0 vss__label7xt1 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 rfmode=1
X2 dp__label0xt0 vg2__label6xt0 d1p__label2xt1 vss__label7xt1 sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0 rfmode=1
X3 d1n__label3xt1 vg2__label6xt0 dn__label1xt0 vss__label7xt1 sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0 rfmode=1
Rw0 gp gp__label4xt0 15.2
Rw1 gn gn__label5xt0 15.2
Rw2 vg2 vg2__label6xt0 6.8
Rw3 d1p d1p__label2xt0 6.4
Rw4 d1p d1p__label2xt1 11.0
Rw5 d1n d1n__label3xt0 6.4
Rw6 d1n d1n__label3xt1 11.0
Rw7 dp dp__label0xt0 10.8
Rw8 dp dp__label0xn1 0.4
Rw9 dn dn__label1xt0 10.8
Rw10 vss vss__label7xt0 11.3
Rw11 vss vss__label7xt1 2.0e+06
Rw12 vss vss__label7xt2 11.3
.ends cascode_core

.subckt other dp vss
.ends other
