# A drawn cell whose design file gives no current to draw its finger metal for.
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
