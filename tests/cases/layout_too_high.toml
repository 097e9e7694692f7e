# A drain current density that no sg13_lv_nmos carries.
cell = "cascode_core"
kit = "ihp-sg13g2"

[common_source]
device = "sg13_lv_nmos"
width_um = 16.0
finger_um = 2.0
length_um = 0.13

[cascode]
device = "sg13_hv_nmos"
ratio = 2
finger_um = 2.0
length_um = 0.45

[layout]
drain_ma_per_um = 1.6
