# As series.toml with an unterminated string in the [interstage] table.
cell = "stage"
kit = "ihp-sg13g2"

[common_source]
device = "sg13_lv_nmos"
width_um = 72     # per side
finger_um = 3
length_um = 0.13

[cascode]
device = "sg13_hv_nmos"
ratio = 1.833333333          # cascode width over common-source width
finger_um = 3
length_um = 0.45

[feedback]            # rppd 2 um wide in series with a square cmim, gate to drain
open = true

[interstage]         # d1 to s2: none (joined), series spiral, or shunt spiral to a cmim
kind = "series"
shape = "octagon
outer_um = 80
turns = 2
width_um = 4
spacing_um = 2

[bias]
vg1_v = 1
vg2_v = 2.47

[transformer.input]
shape = "octagon"
outer_um = 64
tapped = "secondary"

[transformer.input.primary]
turns = 3
width_um = 2.65
spacing_um = 5

[transformer.input.secondary]
turns = 3
width_um = 3.8
spacing_um = 2

[transformer.output]
shape = "octagon"
outer_um = 144
tapped = "primary"

[transformer.output.primary]
turns = 2
width_um = 15.8
spacing_um = 5

[transformer.output.secondary]
turns = 1
width_um = 17.25
spacing_um = 5
