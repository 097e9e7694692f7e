cell = "small_core"
kit = "ihp-sg13g2"

[common_source
device = "sg13_lv_nmos"
