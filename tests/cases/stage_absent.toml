# A core whose sized stage does not exist.
cell = "stage_core"
kit = "ihp-sg13g2"
stage = "nostage.toml"
