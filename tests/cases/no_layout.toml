# A core without its [layout] table: nothing says what current its finger metal is drawn for.
cell = "cascode_core_1um"
kit = "ihp-sg13g2"

[common_source]
device = "sg13_lv_nmos"
width_um = 8.0      # per side
finger_um = 1.0
length_um = 0.13

[cascode]
device = "sg13_hv_nmos"
ratio = 2           # cascode width over common-source width
finger_um = 1.0
length_um = 0.45
