# cascode_core

cascode_core is the RF core that pa_driver and pa_classa share: the common-source pair and the cascode pair of both sides, without feedback, bias network or transformers. It is compiled by `aitch-bias build designs/cascode_core.toml` from the starting sizes below, which the sizing step will replace.

| device | model | per side | fingers a side | L |
|---|---|---|---|---|
| common-source pair | sg13_lv_nmos | 16 µm | 4 of 4 µm | 0.13 µm |
| cascode pair (r = 2) | sg13_hv_nmos | 32 µm | 8 of 4 µm | 0.45 µm |

Every finger is its own `ng=1`, `rfmode=1` instance in the schematic (cells/cascode_core.spice), and no instance carries a multiplier.

A second cell, cascode_core_1um (designs/cascode_core_1um.toml), draws the same circuit at 8 µm a side in 1 µm fingers. It keeps the narrow-finger path of the compiler under sign-off, since fingers that narrow cannot hold the straps over the active and the straps run on above it.

## Ports

| port | layer | place | description |
|---|---|---|---|
| gp, gn | Metal2 | bottom edge | common-source gates |
| vg2 | Metal2 | left edge | cascode gates |
| dp, dn | Metal3 | top edge | cascode drains |
| vss | Metal2 | left and right edges | common-source sources, rings, shield and dummies |

The cascode nodes d1p and d1n carry text labels on their Metal3 lines, so that benches can probe them after extraction.

## Layout

Each pair is one row of unit fingers in the order ABBA, repeated, with side A (p) and side B (n) sharing one centroid. A dummy finger with every terminal on vss stands at each end of a row on its own island of Activ, so it adds nothing to the drains. LVS drops the dummies, and the schematic leaves them out.

- The common-source row shares every source diffusion, so its fingers run without a break. Its gates are contacted below the row, side A in the upper rail and side B in the lower one.
- In the cascode row the two sides have no node in common. Neighbouring fingers of one side share their source (the cascode node), and the diffusion breaks between sides. One poly bar under the row joins all cascode gates.
- Metal2 straps over each row collect the diffusion columns. The common-source row has d1p, vss and d1n, so the source strap parts the two cascode nodes. The cascode row has d1p and d1n, then a grounded shield strap, then dp and dn, so the cascode node straps lie away from the drain straps.
- Four Metal3 lines in the order d1p, d1n, d1n, d1p carry the cascode node from the common-source row to the cascode row. The d1p lines are 6.9 µm long and the d1n lines 5.1 µm, because each line runs from its strap in one row to its strap in the other.
- Each row sits in its own closed ring of substrate ties (Activ, pSD, Cont and Metal1). The two rings share the side between the rows, which keeps the cascode node short. The source strap runs out to both cell edges, where it carries the vss pins, so the source current does not flow along the ring.

## Figures

| figure | value | run |
|---|---|---|
| area | 306.9 µm² (22.7 by 13.52 µm) | `signoff run signoff/driver.toml`, cascode_core.area_um2 |
| wiring capacitance, all nets | 49.65 fF | the same run, cascode_core.wiring_fF |

The extracted netlist (`signoff extract signoff/driver.toml cascode_core`) was read once by summing its capacitors for each pair of nets. The sum over all pairs agrees with the 49.65 fF of the pex check. This reading was done outside the repository, and no bench checks these figures.

| net | wiring to all nets (fF) | largest couplings (fF) |
|---|---|---|
| d1p | 15.27 | d1n 5.24, vss 5.79, dp 1.93, vg2 1.24 |
| d1n | 15.52 | d1p 5.24, vss 6.95, dn 1.92, vg2 0.88 |
| dp | 14.52 | dn 6.77, vss 4.59, d1p 1.93 |
| dn | 11.61 | dp 6.77, d1n 1.92, vss 1.29 |

The two cascode nodes agree within 0.3 fF. The couplings across sides from a drain to the other cascode node are 0.35 and 0.72 fF. The drains differ by 2.9 fF, because only dp lies beside the shield strap.

## Known limits

- The common-source sources sit 12 to 13 mV above the vss pins at the operating point of the transient cost study (about 2.8 mA a side), through the contacts, Via1 and the Metal2 source strap. The differential signal sees little of this, since the two sides share the strap, but the quiescent current is 6% below the schematic's.
- Each pair is drawn as one row. At 1 µm fingers the cell cascode_core_1um is 40.3 µm wide and 9.0 µm high (its LEF), and its straps are long and thin. Folding a pair into several rows is not built yet.
- The straps and lines are drawn to the layout rules only. Their widths were not checked against the current density limits of the metals.
- The extracted devices carry pre_layout=0, and their gate capacitance is about a quarter below that of the schematic (the study Transient cost of the extracted cascode core). The sparam comparison of schematic and extracted netlist will settle what this does to S21.
