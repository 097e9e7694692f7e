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
| vg2 | Metal2 | left and right edges | cascode gates |
| dp, dn | Metal3 | top edge | cascode drains |
| vss | Metal2 | left and right edges | common-source sources, rings, shield and dummies |

The cascode nodes d1p and d1n carry text labels on their Metal3 lines, so that benches can probe them after extraction.

## Layout

The two halves are mirror images about the vertical centre line of the cell. Every finger of side p lies left of the line and every finger of side n right of it, and the compiler draws only side p and mirrors it, renaming each net of side p to its partner (gp to gn, d1p to d1n, dp to dn). The nets that both sides share (vss, vg2 and the shield) are drawn across the line. gp and gn, d1p and d1n, dp and dn therefore carry the same shapes on every layer, which `make check-mirror` confirms on both cells.

The two sides do not share a centroid. The centroids of side p and side n lie half a row apart (2.72 µm in the common-source row of cascode_core and 7.18 µm in its cascode row, measured on the gates of the GDS), so a linear gradient across the cell appears as a mismatch between the halves. We take this in exchange for identical wiring: at 24 GHz an unequal load on the halves turns differential drive into common mode, and a pair cannot be both mirrored net by net and common-centroid in one row without a crossover that breaks the mirror itself. How the Mb1 pair of the bias network is drawn is left to the bias network: its gates carry RF from gp and gn through Cc, so the same argument may apply to it (design review, M7).

- Each pair is one row with a dummy finger at each end on its own island of Activ, every terminal on vss. LVS drops the dummies, and the schematic leaves them out.
- In the common-source row the two halves share the source column on the centre line, and the diffusion runs without a break. The sources (vss) take the outer and every second column, and the cascode nodes the columns between, each shared by two fingers. The source columns are wide, with two columns of contacts under two columns of Via1, to lower the resistance of the node that carries the current of two fingers. The gates of each side are contacted in a poly bar below the row, under a Metal1 rail, and the two rails end short of the centre line.
- In the cascode row the diffusion breaks on the centre line, because the two sides have no node in common. The drains take the end columns of each half and every second column, and the cascode node the columns between, so each cascode node column serves two fingers. One poly bar below the row joins all cascode gates, and vg2 leaves it on Metal2 at both cell edges.
- Metal2 straps over each row collect the diffusion columns. A strap of a net of side p runs from the left end of the row to just short of the centre line, and its partner is its mirror. The common-source row has the source strap (three quarters of the height, out to both cell edges, where it carries the vss pins) and above it the cascode node straps. The cascode row has, from the bottom, the cascode node straps, a grounded shield strap and the drain straps, so the cascode node straps lie away from the drain straps and the shield lies between dp and d1p exactly as between dn and d1n.
- A Metal3 strap doubles the source strap out to both edges, tied to it by Via2 along its length.
- Metal3 lines carry each cascode node from its strap in the common-source row to its strap in the cascode row, three lines a side in cascode_core. One Metal3 line a side takes each drain from the centre of its strap to the top edge.
- Each row sits in its own closed ring of substrate ties (Activ, pSD, Cont and Metal1). The two rings share the side between the rows, which keeps the cascode node short.

## Figures

Every figure in this section is of the drawing described above, from these commands:

```
make all
signoff run signoff/driver.toml
signoff extract signoff/driver.toml cascode_core cascode_core_1um
python3 -m aitch_bias.extracted wiring build/extracted/CELL.spice --cell CELL --pairs dp:dn:0.5,d1p:d1n:0.3,gp:gn:0.3
python3 -m aitch_bias.extracted source-drop build/extracted/CELL.spice --cell CELL --max-mv 4 --run build/studies/source_drop/CELL_extracted
python3 -m aitch_bias.extracted source-drop cells/CELL.spice --cell CELL --run build/studies/source_drop/CELL_schematic
```

`make check-core` runs the wiring and source drop readings of both cells with their limits, and `make check` runs it. The previous drawing (ABBA rows, commit 6afebb7) was read with the same two commands on netlists that `signoff extract` had written from it.

| figure | cascode_core | cascode_core_1um | run |
|---|---|---|---|
| area | 247.5 µm² (18.92 by 13.08 µm) | 241.2 µm² (32.20 by 7.49 µm) | `signoff run`, CELL.area_um2, and the LEF |
| wiring capacitance, all nets | 36.10 fF | 51.52 fF | wiring, total_wiring_ff, equal to the pex figure of `signoff run` for cascode_core |

### Wiring capacitance of the halves

Each figure is the sum of the extracted capacitors between the net and every other net.

| net | cascode_core, before (fF) | cascode_core, now (fF) | cascode_core_1um, before (fF) | cascode_core_1um, now (fF) |
|---|---|---|---|---|
| dp | 14.52 | 6.05 | 25.77 | 6.97 |
| dn | 11.61 | 6.05 | 20.38 | 6.97 |
| d1p | 15.27 | 10.17 | 21.04 | 14.37 |
| d1n | 15.53 | 10.17 | 24.93 | 14.37 |
| gp | 2.15 | 1.36 | 3.86 | 2.31 |
| gn | 2.07 | 1.36 | 3.72 | 2.31 |

The partners now agree to the last printed digit (limits 0.5 fF for dp and dn, 0.3 fF for the others). The drain wiring fell by more than half, because the shield no longer runs beside one drain only and the drains no longer run side by side over the whole row. The coupling between dp and dn is 0.62 fF in cascode_core (6.77 fF before), and between d1p and d1n 0.73 fF.

### Source drop and quiescent current

The core is biased as in the transient cost study: gp and gn at 0.9 V, vg2 at 2.3 V, each drain fed from 2.5 V through 15.08 Ω (its half of the output winding), tt at 27 °C. The drop is the voltage of each common-source source terminal of the extracted netlist over the vss pin.

| cell | drawing | source drop (mV) | quiescent current, extracted (mA) | quiescent current, schematic (mA) | shortfall |
|---|---|---|---|---|---|
| cascode_core | before | 12.24 to 12.85 | 5.273 | 5.609 | 6.0% |
| cascode_core | now | 2.06 to 3.45 | 5.509 | 5.609 | 1.8% |
| cascode_core_1um | before | up to 13.68 | 2.264 | 2.409 | 6.0% |
| cascode_core_1um | now | 1.87 to 3.00 | 2.373 | 2.409 | 1.5% |

The wide source columns, the larger share of the strap height and the Metal3 stack each took part of the drop. With the source strap narrowed to a quarter of the height again (tests/faults/source_strap_narrow.patch applied to a copy, then `make check-core`), the drop is 7.74 mV, and the planted fault of that name must fail the check.

## Known limits

- Each pair is drawn as one row. At 1 µm fingers the cell cascode_core_1um is 32.2 µm wide and 7.5 µm high, and its straps are long and thin. Folding a pair into several rows is not built yet.
- The straps and lines are drawn to the layout rules only. Their widths were not checked against the current density limits of the metals.
- The extracted devices carry pre_layout=0. At the gates the extraction gives about a quarter less capacitance than the schematic, and at the drains it now gives 18.1 fF against 29.8 fF (the study Transient cost of the extracted cascode core), because the mirrored drawing carries less drain wiring than the model's allowance assumes. The sparam comparison of schematic and extracted netlist will settle what this does to S21.
