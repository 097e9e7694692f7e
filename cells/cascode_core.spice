* cascode_core: written by aitch-bias build from the design file cascode_core.toml; do not edit
.subckt cascode_core gp gn vg2 dp dn vss
xcsp4 d1p gp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcsp3 d1p gp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcsp2 d1p gp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcsp1 d1p gp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcsn1 d1n gn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcsn2 d1n gn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcsn3 d1n gn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcsn4 d1n gn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xcasp8 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasp7 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasp6 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasp5 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasp4 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasp3 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasp2 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasp1 dp vg2 d1p vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn1 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn2 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn3 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn4 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn5 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn6 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn7 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
xcasn8 dn vg2 d1n vss sg13_hv_nmos w=4u l=0.45u ng=1 rfmode=1
.ends cascode_core
