* Two fingers a side in each pair and a dummy at each end of each row, as the extractor
* writes them; X1 and X7 have drain and source the other way round.
.subckt small_core gp gn vg2 dp dn vss
X0 d1p__label3xt0 gp__label5xt0 vss__label1xt0 vss__label1xt1 sg13_lv_nmos w=4u l=0.13u
X1 vss__label1xt2 gp__label5xt0 d1p__label3xt0 vss__label1xt1 sg13_lv_nmos w=4u l=0.13u
X2 d1n__label4xt0 gn__label8xt0 vss__label1xt2 vss__label1xt3 sg13_lv_nmos w=4u l=0.13u
X3 vss__label1xt4 gn__label8xt0 d1n__label4xt0 vss__label1xt3 sg13_lv_nmos w=4u l=0.13u
X4 dp__label0xt0 vg2__label6xt0 d1p__label3xt1 vss__label1xt5 sg13_hv_nmos w=4u l=0.45u
X5 dp__label0xt0 vg2__label6xt0 d1p__label3xt1 vss__label1xt5 sg13_hv_nmos w=4u l=0.45u
X6 dn__label2xt0 vg2__label6xt0 d1n__label4xt1 vss__label1xt6 sg13_hv_nmos w=4u l=0.45u
X7 d1n__label4xt1 vg2__label6xt0 dn__label2xt0 vss__label1xt6 sg13_hv_nmos w=4u l=0.45u
X8 vss__label1xt7 vss__label1xt8 vss__label1xt9 vss__label1xt7 sg13_lv_nmos w=4u l=0.13u
X9 vss__label1xt10 vss__label1xt11 vss__label1xt12 vss__label1xt10 sg13_lv_nmos w=4u l=0.13u
X10 vss__label1xt13 vss__label1xt14 vss__label1xt15 vss__label1xt13 sg13_hv_nmos w=4u l=0.45u
X11 vss__label1xt16 vss__label1xt17 vss__label1xt18 vss__label1xt16 sg13_hv_nmos w=4u l=0.45u
C0 dp__label0xt0 dn__label2xt0 1.2f
C1 d1p__label3xt0 vss__label1xt0 0.8f
.ends small_core
