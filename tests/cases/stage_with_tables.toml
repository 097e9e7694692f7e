# A core that names a sized stage and gives its own sizes as well.
cell = "stage_core"
kit = "ihp-sg13g2"
stage = "../../designs/stage.toml"

[common_source]
device = "sg13_lv_nmos"
width_um = 16.0
finger_um = 4.0
length_um = 0.13
