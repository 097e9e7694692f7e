# cascode_core

cascode_core is the RF core that pa_driver and pa_classa share: the common-source pair and the cascode pair of both sides, without feedback, bias network or transformers. It is compiled by `aitch-bias build designs/cascode_core.toml` from the starting sizes below, which the sizing step will replace.

| device | model | per side | fingers a side | L |
|---|---|---|---|---|
| common-source pair | sg13_lv_nmos | 16 µm | 10 of 1.6 µm | 0.13 µm |
| cascode pair (r = 2) | sg13_hv_nmos | 32 µm | 20 of 1.6 µm | 0.45 µm |

Until the finger metal was drawn to the current density limits, cascode_core had 4 µm fingers (4 and 8 a side). At the top of the bias grid a column of two such fingers carries 4.7 mA, more than Metal2 and Metal3 strips can take within the column pitch, so the cell now uses 1.6 µm fingers.

Every finger is its own `ng=1`, `rfmode=1` instance in the schematic (cells/cascode_core.spice), and no instance carries a multiplier.

A second cell, cascode_core_1um (designs/cascode_core_1um.toml), draws the same circuit at 8 µm a side in 1 µm fingers, the narrowest finger whose columns still hold two rows of vias.

A third cell, stage_core (designs/stage_core.toml), draws the core with the devices of the sized stage, which it reads from designs/stage.toml: 64 µm a side in 32 fingers of 2 µm for the common-source pair and 88 µm a side in 44 fingers for the cascode (attempt 2 of the study Stage sizing). The core of the plain stage of attempt 1 (72 µm in 24 fingers of 3 µm under 132 µm in 44 fingers) was drawn before it; its figures are kept below where they were read. It puts the compiler's straps, vias and pins under the current of the stage that the blocks will carry, and it goes through the same sign-off and checks as the other two.

## Ports

| port | layer | place | description |
|---|---|---|---|
| gp, gn | Metal4 | bottom edge | common-source gates |
| vg2 | Metal4 | left and right edges | cascode gates |
| dp, dn | Metal3 | top edge, the width of each output plate | cascode drains |
| vss | Metal3 | bottom edge, across the centre line | common-source sources, rings and dummies |

The cascode nodes d1p and d1n carry text labels on their Metal3 node bus, so that benches can probe them after extraction. vss has a single pin across the whole bottom edge, labelled on the centre line, so that the extracted port lies as far from the sources of one side as from those of the other. The current density check takes the vss current as leaving downward across that edge, so a block must join vss along the whole edge.

## Layout

The two halves are mirror images about the vertical centre line of the cell. Every finger of side p lies left of the line and every finger of side n right of it, and the compiler draws only side p and mirrors it, renaming each net of side p to its partner (gp to gn, d1p to d1n, dp to dn). The nets that both sides share (vss and vg2) are drawn across the line. gp and gn, d1p and d1n, dp and dn therefore carry the same shapes on every layer, which `make check-mirror` confirms on both cells.

The two sides do not share a centroid. The centroids of side p and side n lie half a row apart (8.50 µm in the common-source row of cascode_core and 17.14 µm in its cascode row, 27.20 and 37.06 µm in stage_core, as `aitch-bias build` prints them), so a linear gradient across the cell appears as a mismatch between the halves. We take this in exchange for identical wiring: at 24 GHz an unequal load on the halves turns differential drive into common mode, and a pair cannot be both mirrored net by net and common-centroid in one row without a crossover that breaks the mirror itself. How the Mb1 pair of the bias network is drawn is left to the bias network: its gates carry RF from gp and gn through Cc, so the same argument may apply to it (design review, M7).

- Each pair is one row with a dummy finger at each end on its own island of Activ, every terminal on vss. LVS drops the dummies, and the schematic leaves them out.
- Every diffusion column that carries current has a Metal2 and a Metal3 strip over its whole length, joined to its Metal1 by Via1 and to each other by Via2 at every via row (0.48 µm apart, the array spacing of V1.b1 and V2.b1). The finger current then rises through the vias where it enters, instead of running along 0.3 µm of Metal1 to a strap. In each row one net leaves the row upward and the other downward, so no strip of one net crosses a strip of the other.
- The strips are as narrow as the column current allows, to keep the coupling between neighbouring strips low. Each design file gives in [layout] the drain current a µm of common-source width that the metal is drawn for, at least the largest at the top of the bias grid (0.65 mA/µm for the two cores, 0.5 for stage_core). A strip must carry its column's current on Metal2 and Metal3 alone where it leaves the active, and beside the Metal1 column it must be wide enough that Metal1, which takes its share by conductance, stays within 1 mA/µm. It is never wider than the room to its neighbours at 0.24 µm spacing (M2.e).
- In the common-source row the two halves share the source column on the centre line, and the diffusion runs without a break. The sources (vss) take the outer and every second column, and the cascode nodes the columns between, each shared by two fingers. Every column is wide, with two columns of contacts under two columns of vias. The drains leave upward to the cascode node bus and the sources downward, across the gate rail, to the vss bus.
- The gates of each side are contacted in a poly bar below the row under a Metal1 rail. The source strips cross the rail, so the rail is strapped on Metal4 through stacks of Via1, Via2 and Via3 on Metal2 and Metal3 pads, one between each two source strips, and the rails end short of the centre line. The input line comes up on Metal4 from the bottom edge to the middle of the strap.
- In the cascode row the diffusion breaks on the centre line, because the two sides have no node in common. The drains take the end columns of each half and every second column, and the cascode node the columns between, so each cascode node column serves two fingers. Its columns are narrow, with 0.3 µm of Metal1 that stays clear of the gate. The cascode node leaves downward across the gate rail to the node bus and the drains upward. One poly bar below the row joins all cascode gates, strapped on Metal4 through via stacks as in the common-source row, and the Metal4 strap runs on to both cell edges, where it carries the vg2 pins.
- A Metal2 and Metal3 bus between the rows joins the cascode node strips of both rows on each side. It is as tall as the current that runs along it needs, since the columns of the two rows do not lie over each other (1.95, 1.45 and 2.73 µm in cascode_core, cascode_core_1um and stage_core).
- Under the gate rail of the common-source row a Metal2 and Metal3 bus runs across the whole cell, over the ring side and 1.5 µm of room below the rail, down to the bottom edge where it carries the vss pin. It is tied to the ring side by Via1 and its two layers to each other by Via2 along their length.
- A Metal2 and Metal3 plate over the drain strips of each side takes the drain current to the top edge.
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

`make check-core` runs the wiring and source drop readings of every cell at the bias of the transient cost study with their limits, `make check-current` runs the current density check, and `make check` runs both. Three earlier drawings were read with the same commands on netlists that `signoff extract` had written from them: the first drawing (ABBA rows, commit 6afebb7), the first mirrored drawing (commit 59bd34d, before the gate straps, the vss pin on the centre line and the output plates) and the drawing with horizontal Metal2 straps over each row (commit 03f6dbf, called "straps" below).

| figure | cascode_core | cascode_core_1um | stage_core | run |
|---|---|---|---|---|
| area | 394.2 µm² (38.84 by 10.15 µm) | 276.3 µm² (32.20 by 8.58 µm) | 933.9 µm² (78.68 by 11.87 µm) | the LEF |
| wiring capacitance, all nets | 87.30 fF | 63.32 fF | 293.56 fF | wiring, total_wiring_ff |

### Wiring capacitance of the halves

Each figure is the sum of the extracted capacitors between the net and every other net. The straps column of cascode_core at 1.6 µm was read on its drawing by the compiler of commit 03f6dbf with today's design file; the one at 4 µm is the cell as it was then.

| net | cascode_core, first drawing, 4 µm (fF) | cascode_core, straps, 4 µm (fF) | cascode_core, straps, 1.6 µm (fF) | cascode_core, now (fF) | cascode_core_1um, straps (fF) | cascode_core_1um, now (fF) | stage_core of attempt 1 (fF) | stage_core, straps (fF) | stage_core, now (fF) |
|---|---|---|---|---|---|---|---|---|---|
| dp, dn | 14.52, 11.61 | 7.14 | 10.23 | 13.66 | 8.30 | 9.37 | 26.10 | 23.13 | 47.09 |
| d1p, d1n | 15.27, 15.53 | 10.22 | 16.93 | 26.65 | 14.47 | 18.06 | 43.95 | 46.12 | 99.79 |
| gp, gn | 2.15, 2.07 | 1.76 | 4.03 | 7.07 | 3.53 | 6.20 | 10.46 | 15.61 | 26.09 |

The partners agree to the last printed digit (limits 0.5 fF for dp and dn, 0.3 fF for the others). The strips that carry the finger current cost capacitance. In stage_core the largest couplings are:

| pair | straps (fF) | now (fF) |
|---|---|---|
| d1p to dp | 6.57 | 30.64 |
| d1p to vss | 26.53 | 44.80 |
| d1p to vg2 | 11.54 | 16.16 |
| gp to vss | 14.31 | 18.63 |
| gp to d1p | 1.22 | 7.10 |

The coupling from d1p to dp feeds the cascode's output back to its source, and the one from gp to d1p adds to the Miller capacitance of the common-source pair, so both move the tuning and the gain that the sizing found on the schematic (design review, M10 and M11).

### Current density

`make check-current` extracts every cell and runs `python3 -m aitch_bias.checks.current_density build/extracted/CELL.spice --design designs/CELL.toml`. It takes the largest finger current of each pair from an operating point of the extracted cell at the quiescent bias of designs/stage.toml (VG1 = 1.0 V, VG2 = 2.49 V) and at the top of the sizing's bias grid (1.5 V and 2.5 V, VG2 cut at VDD), at tt, ss and ff, and the conductors from the compiler that drew the cell. Every figure is at ff, −40 °C, at the top of the grid.

| layer | limit | cascode_core | cascode_core_1um | stage_core |
|---|---|---|---|---|
| Cont | 0.3 mA a cut | 80.6% | 65.9% | 76.1% |
| Metal1 | 1 mA/µm | 91.4% | 73.7% | 92.9% |
| Via1 | 0.4 mA a cut | 80.6% | 74.2% | 85.6% |
| Metal2, Metal3 | 2 mA/µm | 80.0% | 73.7% | 85.6% |
| Via2 | 0.4 mA a cut | 40.3% | 37.1% | 42.8% |
| largest finger current, common source | | 0.97 mA | 0.59 mA | 0.95 mA |

On the straps drawing the same check failed every cell: each common-source drain column had one Via1 (458% of its limit on stage_core, 596% on cascode_core at 4 µm), its contacts carried 102% and 144%, and its Metal1 column, which carried the current along the finger to the strap, 727% and 1857%. A copy with the drain columns of the common-source row taken back to one Via1 (tests/faults/drain_column_one_via1.patch) reads 476% on stage_core and fails, as the planted fault of that name must. The end-to-end test (tests/test_current_density.py) counts the Via1 of each drain column in the built GDS and reads the largest finger current from the run's log, and holds the check's figure to twice that current over 0.4 mA a cut.

### Source drop and quiescent current

Each drain is fed from 2.5 V through 15.08 Ω (its half of the output winding of the transient cost bench), tt at 27 °C. The drop is the voltage of each common-source source terminal of the extracted netlist over the vss pin. The bias of the transient cost study is VG1 = 0.9 V and VG2 = 2.3 V, where the 4 mV limit applies. The sized stage sits at 1.0 V and 2.49 V (designs/stage.toml; 2.47 V for attempt 1), and 1.3 V with 2.5 V stands for the top of the bias range.

| cell | drawing | VG1, VG2 (V) | source drop (mV) | current, extracted (mA) | current, schematic (mA) | shortfall |
|---|---|---|---|---|---|---|
| cascode_core, 4 µm | first | 0.9, 2.3 | 12.24 to 12.85 | 5.273 | 5.609 | 6.0% |
| cascode_core, 4 µm | straps | 0.9, 2.3 | 1.60 to 2.77 | 5.525 | 5.609 | 1.5% |
| cascode_core, 4 µm | straps | 1.0, 2.47 | 2.28 to 3.94 | 7.863 | 8.003 | 1.7% |
| cascode_core, 4 µm | straps | 1.3, 2.5 | 3.91 to 6.76 | 13.48 | 13.97 | 3.5% |
| cascode_core | now | 0.9, 2.3 | 1.45 to 2.41 | 5.024 | 5.080 | 1.1% |
| cascode_core | now | 1.0, 2.49 | 2.10 to 3.48 | 7.279 | 7.372 | 1.3% |
| cascode_core | now | 1.3, 2.5 | 3.80 to 6.28 | 13.13 | 13.32 | 1.4% |
| cascode_core_1um | first | 0.9, 2.3 | up to 13.68 | 2.264 | 2.409 | 6.0% |
| cascode_core_1um | straps | 0.9, 2.3 | 1.02 to 1.74 | 2.385 | 2.409 | 1.0% |
| cascode_core_1um | now | 0.9, 2.3 | 1.02 to 1.81 | 2.388 | 2.409 | 0.9% |
| cascode_core_1um | now | 1.0, 2.49 | 1.49 to 2.63 | 3.482 | 3.517 | 1.0% |
| cascode_core_1um | now | 1.3, 2.5 | 2.73 to 4.82 | 6.373 | 6.448 | 1.2% |
| stage_core of attempt 1 | first mirrored | 0.9, 2.3 | up to 24.29 | 22.06 | 24.33 | 9.3% |
| stage_core of attempt 1 | first mirrored | 1.0, 2.47 | up to 34.31 | 31.16 | 34.80 | 10.5% |
| stage_core of attempt 1 | straps | 0.9, 2.3 | 3.71 to 4.86 | 23.73 | 24.33 | 2.5% |
| stage_core of attempt 1 | straps | 1.0, 2.47 | 5.29 to 6.92 | 33.78 | 34.80 | 2.9% |
| stage_core of attempt 1 | straps | 1.3, 2.5 | 8.84 to 11.55 | 56.39 | 59.65 | 5.5% |
| stage_core | straps | 0.9, 2.3 | 3.58 to 5.15 | 19.61 | 20.09 | 2.4% |
| stage_core | straps | 1.0, 2.49 | 5.11 to 7.35 | 27.98 | 28.78 | 2.8% |
| stage_core | straps | 1.3, 2.5 | 7.79 to 11.23 | 42.70 | 44.72 | 4.5% |
| stage_core | now | 0.9, 2.3 | 2.94 to 5.08 | 19.72 | 20.09 | 1.9% |
| stage_core | now | 1.0, 2.49 | 4.21 to 7.26 | 28.18 | 28.78 | 2.1% |
| stage_core | now | 1.3, 2.5 | 6.56 to 11.31 | 43.92 | 44.72 | 1.8% |

The two sides of every cell now draw the same current to within 0.001% (side_imbalance_pct). On the first mirrored drawing the vss pins sat at both cell edges, the extraction anchored the port at one of them, and the sides of stage_core differed by 1.8% at 0.9 V. On the drawing with strips the drop spreads more along the row than on the straps drawing, because the outer source columns reach the pin through the vss bus under the row, whose 1.5 µm of room was added for this reason (without it stage_core read 4.58 to 9.10 mV at 0.9 V). With the source columns of the common-source row taken back to one Via1 each (tests/faults/source_via_single.patch applied to a copy, then `make check-core`), cascode_core reads 6.75 mV, and the planted fault of that name must fail the check.

stage_core meets neither 4 mV at 0.9 V nor at its own bias. `make check-core` prints it without holding it (design review, M4).

## Known limits

- Each pair is drawn as one row. At 1 µm fingers the cell cascode_core_1um is 32.2 µm wide and 8.6 µm high. Folding a pair into several rows is not built yet.
- The extracted devices carry pre_layout=0. At the gates the extraction gives about a fifth less capacitance than the schematic (the study Transient cost of the extracted cascode core, on the 4 µm straps drawing). The strips add wiring capacitance, so the drawn drains now carry more than the straps drawing did, and the study has not been run again on this drawing (design review, M1).
- The current density check holds the cells at two operating points without RF drive. The mean currents under drive wait for the power bench.
- The current map shares a column's current among stacked metals by their sheet conductance and takes each via row as carrying an equal share. A block that joins vss at one point rather than along the whole bottom edge puts the whole side current along the vss bus, which the map does not count.
