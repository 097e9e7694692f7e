# cascode_core

cascode_core is the RF core that pa_driver and pa_classa share: the common-source pair and the cascode pair of both sides, without feedback, bias network or transformers. It is compiled by `aitch-bias build designs/cascode_core.toml` from the starting sizes below, which the sizing step will replace.

| device | model | per side | fingers a side | L |
|---|---|---|---|---|
| common-source pair | sg13_lv_nmos | 16 µm | 4 of 4 µm | 0.13 µm |
| cascode pair (r = 2) | sg13_hv_nmos | 32 µm | 8 of 4 µm | 0.45 µm |

Every finger is its own `ng=1`, `rfmode=1` instance in the schematic (cells/cascode_core.spice), and no instance carries a multiplier.

A second cell, cascode_core_1um (designs/cascode_core_1um.toml), draws the same circuit at 8 µm a side in 1 µm fingers. It keeps the narrow-finger path of the compiler under sign-off, since fingers that narrow cannot hold the straps over the active and the straps run on above it.

A third cell, stage_core (designs/stage_core.toml), draws the core with the devices of the sized stage, which it reads from designs/stage.toml: 64 µm a side in 32 fingers of 2 µm for the common-source pair and 88 µm a side in 44 fingers for the cascode (attempt 2 of the study Stage sizing). The core of the plain stage of attempt 1 (72 µm in 24 fingers of 3 µm under 132 µm in 44 fingers) was drawn before it; its figures are kept below where they were read. It puts the compiler's straps, vias and pins under the current of the stage that the blocks will carry, and it goes through the same sign-off and checks as the other two.

## Ports

| port | layer | place | description |
|---|---|---|---|
| gp, gn | Metal2 | bottom edge | common-source gates |
| vg2 | Metal2 | left and right edges | cascode gates |
| dp, dn | Metal3 | top edge, the width of each drain strap | cascode drains |
| vss | Metal3 | bottom edge, across the centre line | common-source sources, rings, shield and dummies |

The cascode nodes d1p and d1n carry text labels on their Metal3 lines, so that benches can probe them after extraction. vss has a single pin on the centre line, so that the extracted port lies as far from the sources of one side as from those of the other.

## Layout

The two halves are mirror images about the vertical centre line of the cell. Every finger of side p lies left of the line and every finger of side n right of it, and the compiler draws only side p and mirrors it, renaming each net of side p to its partner (gp to gn, d1p to d1n, dp to dn). The nets that both sides share (vss, vg2 and the shield) are drawn across the line. gp and gn, d1p and d1n, dp and dn therefore carry the same shapes on every layer, which `make check-mirror` confirms on both cells.

The two sides do not share a centroid. The centroids of side p and side n lie half a row apart (2.72 µm in the common-source row of cascode_core and 7.18 µm in its cascode row, 21.76 and 37.06 µm in stage_core, as `aitch-bias build` prints them), so a linear gradient across the cell appears as a mismatch between the halves. We take this in exchange for identical wiring: at 24 GHz an unequal load on the halves turns differential drive into common mode, and a pair cannot be both mirrored net by net and common-centroid in one row without a crossover that breaks the mirror itself. How the Mb1 pair of the bias network is drawn is left to the bias network: its gates carry RF from gp and gn through Cc, so the same argument may apply to it (design review, M7).

- Each pair is one row with a dummy finger at each end on its own island of Activ, every terminal on vss. LVS drops the dummies, and the schematic leaves them out.
- In the common-source row the two halves share the source column on the centre line, and the diffusion runs without a break. The sources (vss) take the outer and every second column, and the cascode nodes the columns between, each shared by two fingers. The source columns are wide, with two columns of contacts under two columns of Via1, to lower the resistance of the node that carries the current of two fingers. The gates of each side are contacted in a poly bar below the row, under a Metal1 rail and a Metal2 strap joined to it by Via1 along its whole length, and the rails end short of the centre line. The input line meets the middle of the strap.
- In the cascode row the diffusion breaks on the centre line, because the two sides have no node in common. The drains take the end columns of each half and every second column, and the cascode node the columns between, so each cascode node column serves two fingers. One poly bar below the row joins all cascode gates, and vg2 leaves it on Metal2 at both cell edges.
- Metal2 straps over each row collect the diffusion columns. A strap of a net of side p runs from the left end of the row to just short of the centre line, and its partner is its mirror. The common-source row has the source strap (three quarters of the height, out to both cell edges, where it carries the vss pins) and above it the cascode node straps. The cascode row has, from the bottom, the cascode node straps, a grounded shield strap and the drain straps, so the cascode node straps lie away from the drain straps and the shield lies between dp and d1p exactly as between dn and d1n.
- A Metal3 strap doubles the source strap out to both edges, tied to it by Via2 along its length. Below the common-source row it widens into a Metal3 tab down to the bottom edge, which carries the vss pin across the centre line.
- Metal3 lines 1 µm wide, with two Via2 across at each end, carry each cascode node from its strap in the common-source row to its strap in the cascode row (two lines a side in cascode_core). A Metal3 plate over the whole drain strap of each side, tied to it by Via2 along its length, takes the drain to the top edge.
- Each row sits in its own closed ring of substrate ties (Activ, pSD, Cont and Metal1). The two rings share the side between the rows, which keeps the cascode node short.

## Figures

Every figure in this section is of the drawing described above, from these commands:

```
make all
signoff run signoff/driver.toml
signoff extract signoff/driver.toml cascode_core cascode_core_1um stage_core
python3 -m aitch_bias.extracted wiring build/extracted/CELL.spice --cell CELL --pairs dp:dn:0.5,d1p:d1n:0.3,gp:gn:0.3
python3 -m aitch_bias.extracted source-drop build/extracted/CELL.spice --cell CELL --vg1 VG1 --vg2 VG2 --run build/studies/source_drop/CELL_extracted_VG1
python3 -m aitch_bias.extracted source-drop cells/CELL.spice --cell CELL --vg1 VG1 --vg2 VG2 --run build/studies/source_drop/CELL_schematic_VG1
```

`make check-core` runs the wiring and source drop readings of every cell at the bias of the transient cost study with their limits, and `make check` runs it with the current density report. Two earlier drawings were read with the same commands on netlists that `signoff extract` had written from them: the first drawing (ABBA rows, commit 6afebb7) and the first mirrored drawing (commit 59bd34d, before the gate straps, the vss pin on the centre line and the output plates).

| figure | cascode_core | cascode_core_1um | stage_core | run |
|---|---|---|---|---|
| area | 247.5 µm² (18.92 by 13.08 µm) | 241.2 µm² (32.20 by 7.49 µm) | 714.4 µm² (78.68 by 9.08 µm) | `signoff run`, CELL.area_um2, and the LEF |
| wiring capacitance, all nets | 38.58 fF | 56.26 fF | 179.99 fF | wiring, total_wiring_ff, equal to the pex figure of `signoff run` |

### Wiring capacitance of the halves

Each figure is the sum of the extracted capacitors between the net and every other net.

| net | cascode_core, first drawing (fF) | cascode_core, now (fF) | cascode_core_1um, first drawing (fF) | cascode_core_1um, now (fF) | stage_core of attempt 1 (fF) | stage_core, now (fF) |
|---|---|---|---|---|---|---|
| dp | 14.52 | 7.14 | 25.77 | 8.30 | 26.10 | 23.13 |
| dn | 11.61 | 7.14 | 20.38 | 8.30 | 26.10 | 23.13 |
| d1p | 15.27 | 10.22 | 21.04 | 14.47 | 43.95 | 46.12 |
| d1n | 15.53 | 10.22 | 24.93 | 14.47 | 43.95 | 46.12 |
| gp | 2.15 | 1.76 | 3.86 | 3.53 | 10.46 | 15.61 |
| gn | 2.07 | 1.76 | 3.72 | 3.53 | 10.46 | 15.61 |

The partners now agree to the last printed digit (limits 0.5 fF for dp and dn, 0.3 fF for the others). The drain wiring fell by half, because the shield no longer runs beside one drain only and the drains no longer run side by side over the whole row. The coupling between dp and dn is 1.11 fF in cascode_core (6.77 fF on the first drawing), and between d1p and d1n 0.68 fF.

### Source drop and quiescent current

Each drain is fed from 2.5 V through 15.08 Ω (its half of the output winding of the transient cost bench), tt at 27 °C. The drop is the voltage of each common-source source terminal of the extracted netlist over the vss pin. The bias of the transient cost study is VG1 = 0.9 V and VG2 = 2.3 V, where the 4 mV limit applies. The sized stage sits at 1.0 V and 2.49 V (designs/stage.toml; 2.47 V for attempt 1), and 1.3 V with 2.5 V stands for the top of the bias range.

| cell | drawing | VG1, VG2 (V) | source drop (mV) | current, extracted (mA) | current, schematic (mA) | shortfall |
|---|---|---|---|---|---|---|
| cascode_core | first | 0.9, 2.3 | 12.24 to 12.85 | 5.273 | 5.609 | 6.0% |
| cascode_core | now | 0.9, 2.3 | 1.60 to 2.77 | 5.525 | 5.609 | 1.5% |
| cascode_core | now | 1.0, 2.47 | 2.28 to 3.94 | 7.863 | 8.003 | 1.7% |
| cascode_core | now | 1.3, 2.5 | 3.91 to 6.76 | 13.48 | 13.97 | 3.5% |
| cascode_core_1um | first | 0.9, 2.3 | up to 13.68 | 2.264 | 2.409 | 6.0% |
| cascode_core_1um | now | 0.9, 2.3 | 1.02 to 1.74 | 2.385 | 2.409 | 1.0% |
| stage_core of attempt 1 | first mirrored | 0.9, 2.3 | up to 24.29 | 22.06 | 24.33 | 9.3% |
| stage_core of attempt 1 | first mirrored | 1.0, 2.47 | up to 34.31 | 31.16 | 34.80 | 10.5% |
| stage_core of attempt 1 | now | 0.9, 2.3 | 3.71 to 4.86 | 23.73 | 24.33 | 2.5% |
| stage_core of attempt 1 | now | 1.0, 2.47 | 5.29 to 6.92 | 33.78 | 34.80 | 2.9% |
| stage_core of attempt 1 | now | 1.3, 2.5 | 8.84 to 11.55 | 56.39 | 59.65 | 5.5% |
| stage_core | now | 0.9, 2.3 | 3.58 to 5.15 | 19.61 | 20.09 | 2.4% |
| stage_core | now | 1.0, 2.49 | 5.11 to 7.35 | 27.98 | 28.78 | 2.8% |
| stage_core | now | 1.3, 2.5 | 7.79 to 11.23 | 42.70 | 44.72 | 4.5% |

The two sides of every cell now draw the same current to within 0.001% (side_imbalance_pct). On the first mirrored drawing the vss pins sat at both cell edges, the extraction anchored the port at one of them, and the sides of stage_core differed by 1.8% at 0.9 V. The wide source columns, the larger share of the strap height, the Metal3 stack and the single pin on the centre line each took part of the drop. With the source strap narrowed to a quarter of the height again (tests/faults/source_strap_narrow.patch applied to a copy, then `make check-core`), cascode_core reads 5.67 mV, and the planted fault of that name must fail the check.

stage_core meets neither 4 mV at 0.9 V nor at its own bias, in either sizing. Most of its drop lies in each source column (the contacts, Via1 and Via2 under about 1.4 mA a column at 1.0 V in attempt 1, 0.9 mA in attempt 2), not along the strap, since the drop varies by only 1.2 to 1.6 mV across the row. `make check-core` prints it without holding it (design review, M4).

## Current density

`make check-current` extracts every cell and runs `python3 -m aitch_bias.checks.current_density build/extracted/CELL.spice --design designs/CELL.toml`. It takes the largest finger current of each pair from an operating point of the extracted cell at the quiescent bias of designs/stage.toml (VG1 = 1.0 V, VG2 = 2.49 V) and at the top of the sizing's bias grid (1.5 V and 2.5 V, VG2 cut at VDD), at tt, ss and ff, and the conductors from the compiler that drew the cell: the contacts, the Metal1 and the Via1 of every column, with the share of the column current that runs along its Metal1 to the strap. The straps and lines above Via1 are not in its map yet. `make check` runs it as `make report-current`, which prints the verdict and fails only when the check cannot run, since no cell meets the limits.

Every figure below is at ff, −40 °C, at the top of the grid, where each cell is worst.

| conductor | limit | cascode_core | cascode_core_1um | stage_core |
|---|---|---|---|---|
| contacts of a common-source drain column | 0.3 mA a cut | 144% (11 cuts) | 130% (3) | 102% (6) |
| Metal1 of that column, 0.21 µm | 1 mA/µm | 1857% | 556% | 727% |
| Via1 of that column | 0.4 mA a cut | 596% (2 cuts) | 292% (1) | 458% (1) |
| largest common-source finger current | | 2.38 mA | 0.58 mA | 0.92 mA |

The end-to-end test (tests/test_current_density.py) counts the Via1 of each drain column in the built GDS and reads the largest finger current from the run's log, and holds the check's figure to twice that current over 0.4 mA a cut.

### An attempt with strips

Commit 988e03e drew every column with a Metal2 and a Metal3 strip over its whole length, joined by Via1 and Via2 at every via row, sent the drains and the sources of each row out on opposite sides to buses (the common-source sources across the gate rail to a vss bus under the row, the cascode node to a bus between the rows), strapped the gate rails on Metal4 through via stacks between the source strips, drew the strips as narrow as a design drain current of 0.5 or 0.65 mA/µm allowed, and gave cascode_core 1.6 µm fingers, since a column of its 4 µm fingers carries 4.7 mA. Every cell then passed the check, with stage_core at 93% on Metal1 and 86% on Via1 at worst. The attempt was reverted, because its strips cost more capacitance than the stage can take (design review, M10 to M16).

The wiring capacitance of the halves (`python3 -m aitch_bias.extracted wiring build/extracted/CELL.spice --cell CELL` after `signoff extract`), before on the straps drawing and after on the strips drawing:

| net | cascode_core, straps, 4 µm (fF) | cascode_core, straps, 1.6 µm (fF) | cascode_core, strips, 1.6 µm (fF) | cascode_core_1um, straps (fF) | cascode_core_1um, strips (fF) | stage_core, straps (fF) | stage_core, strips (fF) |
|---|---|---|---|---|---|---|---|
| dp, dn | 7.14 | 10.23 | 13.66 | 8.30 | 9.37 | 23.13 | 47.09 |
| d1p, d1n | 10.22 | 16.93 | 26.65 | 14.47 | 18.06 | 46.12 | 99.79 |
| gp, gn | 1.76 | 4.03 | 7.07 | 3.53 | 6.20 | 15.61 | 26.09 |

The straps drawing of cascode_core at 1.6 µm was read from the compiler of commit 03f6dbf with the finger width of the strips attempt. In stage_core the coupling from d1p to dp rose from 6.57 to 30.64 fF, d1p to vss from 26.53 to 44.80 fF, d1p to vg2 from 11.54 to 16.16 fF and gp to d1p from 1.22 to 7.10 fF. The common-source source drop of stage_core at VG1 = 0.9 V, VG2 = 2.3 V read 2.94 to 5.08 mV with 1.5 µm of room under the row for the vss bus (4.58 to 9.10 mV without it), against 3.58 to 5.15 mV on the straps drawing.

## Known limits

- Each pair is drawn as one row. At 1 µm fingers the cell cascode_core_1um is 32.2 µm wide and 7.5 µm high, and its straps are long and thin. Folding a pair into several rows is not built yet.
- The extracted devices carry pre_layout=0. At the gates the extraction gives about a fifth less capacitance than the schematic, and at the drains it gives 19.1 fF against 29.8 fF (the study Transient cost of the extracted cascode core), because the mirrored drawing carries less drain wiring than the model's allowance assumes. On stage_core the same holds at a larger scale (design review, M1).
- The straps, lines and vias are drawn to the layout rules, not to the current density limits of the SG13G2 Process Specification, section 2.15, which no cell meets (Current density above).
