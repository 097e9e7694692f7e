# A stage written for the tests, with feedback, with a series spiral from d1 to s2.
cell = "stage"
kit = "ihp-sg13g2"

[common_source]
device = "sg13_lv_nmos"
width_um = 16     # per side
finger_um = 2
length_um = 0.13

[cascode]
device = "sg13_hv_nmos"
ratio = 1.75
finger_um = 2
length_um = 0.45

[feedback]
resistor_length_um = 6
capacitor_side_um = 10

[interstage]
kind = "series"
shape = "octagon"
outer_um = 75
turns = 2
width_um = 4.4
spacing_um = 2

[bias]
vg1_v = 0.8
vg2_v = 2.3

[transformer.input]
shape = "octagon"
outer_um = 100
tapped = "secondary"

[transformer.input.primary]
turns = 1
width_um = 10
spacing_um = 2

[transformer.input.secondary]
turns = 2
width_um = 6.5
spacing_um = 2

[transformer.output]
shape = "octagon"
outer_um = 100
tapped = "primary"

[transformer.output.primary]
turns = 2
width_um = 6.5
spacing_um = 2

[transformer.output.secondary]
turns = 1
width_um = 10
spacing_um = 2
