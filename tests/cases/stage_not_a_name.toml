# A core whose stage entry is not a file name.
cell = "stage_core"
kit = "ihp-sg13g2"
stage = 3
