# A core of two fingers a side in both pairs, small enough to list its fingers by hand.
cell = "small_core"
kit = "ihp-sg13g2"

[common_source]
device = "sg13_lv_nmos"
width_um = 8.0      # per side
finger_um = 4.0
length_um = 0.13

[cascode]
device = "sg13_hv_nmos"
ratio = 1
finger_um = 4.0
length_um = 0.45

[layout]
drain_ma_per_um = 0.15
