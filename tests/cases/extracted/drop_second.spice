* cascode_core, extracted by Magic
.subckt cascode_core gp gn vg2 dp dn vss
X0 vss__label7xt1 gp__label4xt0 d1p__label2xt0 vss__label7xt0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 rfmode=1
X1 d1n__label3xt0 gn__label5xt0 vss__label7xt2 vss__label7xt0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 rfmode=1
X2 dp__label0xt0 vg2__label6xt0 d1p__label2xt1 vss__label7xt0 sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0 rfmode=1
X3 d1n__label3xt1 vg2__label6xt0 dn__label1xt0 vss__label7xt0 sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0 rfmode=1
X4 vss__label7xt3 vss__label7xt3 vss__label7xt3 vss__label7xt0 sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=0.13u pre_layout=0
Rw0 gp gp__label4xt0 15.2
Rw1 gn gn__label5xt0 15.2
Rw2 vg2 vg2__label6xt0 6.8
Rw3 d1p__label2xt0 d1p__label2xt1 12.0
Rw4 d1n__label3xt0 d1n__label3xt1 12.0
Rw5 dp dp__label0xt0 10.8
Rw6 dn dn__label1xt0 10.8
Rw7 vss vss__label7xt0 0.5
Rw8 vss vss__label7xt1 5.0
Rw9 vss vss__label7xt2 20.0
Rw10 vss vss__label7xt3 3.0
Cw0 dp__label0xt0 dn__label1xt0 1.2f
Cw1 d1p__label2xt0 vss 1.4f
Cw2 d1n__label3xt0 vss 1.4f
.ends cascode_core
