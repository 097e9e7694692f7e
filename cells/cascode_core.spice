* cascode_core: written by aitch-bias build from the design file cascode_core.toml; do not edit
.subckt cascode_core gp gn vg2 dp dn vss
xcsp8 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsp7 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsp6 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsp5 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsp4 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsp3 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsp2 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsp1 d1p gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn1 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn2 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn3 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn4 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn5 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn6 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn7 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcsn8 d1n gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xcasp16 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp15 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp14 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp13 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp12 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp11 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp10 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp9 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp8 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp7 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp6 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp5 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp4 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp3 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp2 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasp1 dp vg2 d1p vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn1 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn2 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn3 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn4 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn5 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn6 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn7 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn8 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn9 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn10 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn11 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn12 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn13 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn14 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn15 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
xcasn16 dn vg2 d1n vss sg13_hv_nmos w=2u l=0.45u ng=1 rfmode=1
.ends cascode_core
