# cascode_core

cascode_core is the RF core that pa_driver and pa_classa share: the common-source pair and the cascode pair of both sides, without feedback, bias network or transformers. It is compiled by `aitch-bias build designs/cascode_core.toml` from the starting sizes below, which the sizing step will replace.

| device | model | per side | fingers a side | L |
|---|---|---|---|---|
| common-source pair | sg13_lv_nmos | 16 µm | 8 of 2 µm | 0.13 µm |
| cascode pair (r = 2) | sg13_hv_nmos | 32 µm | 16 of 2 µm | 0.45 µm |

Every finger is its own `ng=1`, `rfmode=1` instance in the schematic (cells/cascode_core.spice), and no instance carries a multiplier.

The cell was drawn in 4 µm fingers up to commit ac4a6cc. A column of two such fingers carries 4.8 mA at the top of the bias grid, more than any finger metal that fits the pitch can carry, so the fingers are now 2 µm (Current density below).

A second cell, cascode_core_1um (designs/cascode_core_1um.toml), draws the same circuit at 8 µm a side in 1 µm fingers. It keeps the compiler's shortest fingers under sign-off, where a column holds the fewest via rows.

A third cell, stage_core (designs/stage_core.toml), draws the core with the devices of the sized stage, which it reads from designs/stage.toml: 64 µm a side in 32 fingers of 2 µm for the common-source pair and 88 µm a side in 44 fingers for the cascode (attempt 2 of the study Stage sizing). The core of the plain stage of attempt 1 (72 µm in 24 fingers of 3 µm under 132 µm in 44 fingers) was drawn before it; its figures are kept below where they were read. It puts the compiler's finger metal, vias and pins under the current of the stage that the blocks will carry, and it goes through the same sign-off and checks as the other two.

## Ports

| port | layer | place | description |
|---|---|---|---|
| gp, gn | Metal2 | bottom edge | common-source gates |
| vg2 | Metal2 | left and right edges | cascode gates |
| dp, dn | Metal3 | top edge, the width of each drain strap | cascode drains |
| vss | Metal3 | bottom edge, across the centre line | common-source sources, rings and dummies |

The cascode nodes d1p and d1n carry text labels on their Metal2 plates, so that benches can probe them after extraction. vss has a single pin on the centre line, so that the extracted port lies as far from the sources of one side as from those of the other. A block should still tie vss along the whole bottom edge, where the Metal3 sheet ends, since the sheet carries the source current of each side toward the pin.

## Layout

The two halves are mirror images about the vertical centre line of the cell. Every finger of side p lies left of the line and every finger of side n right of it, and the compiler draws only side p and mirrors it, renaming each net of side p to its partner (gp to gn, d1p to d1n, dp to dn). The nets that both sides share (vss, vg2 and the shield) are drawn across the line. gp and gn, d1p and d1n, dp and dn therefore carry the same shapes on every layer, which `make check-mirror` confirms on both cells.

The two sides do not share a centroid. The centroids of side p and side n lie half a row apart (2.72 µm in the common-source row of cascode_core and 7.18 µm in its cascode row, 21.76 and 37.06 µm in stage_core, as `aitch-bias build` prints them), so a linear gradient across the cell appears as a mismatch between the halves. We take this in exchange for identical wiring: at 24 GHz an unequal load on the halves turns differential drive into common mode, and a pair cannot be both mirrored net by net and common-centroid in one row without a crossover that breaks the mirror itself. How the Mb1 pair of the bias network is drawn is left to the bias network: its gates carry RF from gp and gn through Cc, so the same argument may apply to it (design review, M7).

- Each pair is one row with a dummy finger at each end on its own island of Activ, every terminal on vss. LVS drops the dummies, and the schematic leaves them out.
- In the common-source row the two halves share the source column on the centre line, and the diffusion runs without a break. The sources (vss) take the outer and every second column, and the cascode nodes the columns between, each shared by two fingers. The gates of each side are contacted in a poly bar below the row, under a Metal1 rail and a Metal2 strap joined to it by Via1 along its whole length, and the rails end short of the centre line. The input line meets the middle of the strap.
- In the cascode row the diffusion breaks on the centre line, because the two sides have no node in common. The drains take the end columns of each half and every second column, and the cascode node the columns between. One poly bar below the row joins all cascode gates under a Metal1 rail, which runs 1 µm past the outer fingers and leaves there through Via1 to a Metal2 lead out to each cell edge.
- Every real column is two or three contact columns wide, since one contact column cannot carry two fingers' current at the top of the bias grid. Each net of a row leaves the row on one side through Metal2 over its columns, with Via1 along the column wherever its Metal2 lies over it: in the common-source row the cascode node leaves at the top and the sources at the bottom, and in the cascode row the cascode node leaves at the bottom and the drains at the top.
- Common-source row: the source strips carry one column of Via1 and Via2 stacked along the whole finger up to a Metal3 sheet. The sheet runs from edge to edge over the lower part of the row and the gate strap down to the bottom edge, and ties the rings through Via1 and Via2 on both ring sides. The drain strips take the rest of the pitch, since the whole column current runs up them, and merge above the row into a Metal2 plate. The drain column ends short of the gate rail in one contact under narrow Metal1, to keep gp away from d1.
- Cascode row: the cascode node strips reach up from the bottom and the drain strips down from the top, each over a share of the finger (the reach), so that d1 and dp run side by side on Metal2 only where the two reaches overlap. Past the overlap a strip widens to 0.8 µm, clear of the other net's Metal1. The cascode node strips run on down over the gate rail into the plate of the common-source drains, which is the cascode node of both rows. The drain strips run on 1 µm past their Metal1 to a Metal2 bus, and a Metal3 plate over the bus, with two rows of Via2 along its length, takes the drain to the top edge.
- The compiler draws the finger metal for the design current of the cell, `[layout] drain_ma_per_um` in its design file (mA per µm of common-source gate, a few per cent above the largest finger current that `make check-current` reads at ff and the top of the grid). It takes the first arrangement, in a fixed order of preference, whose every contact, via and metal of a column stays within the limits of the SG13G2 Process Specification, section 2.15, at that current: a thin drain end and one source via column before wider ones, narrow cascode strips and a short reach before wide strips and a long reach, and the fewest contact columns. A current it cannot draw is refused.
- Each row sits in its own closed ring of substrate ties (Activ, pSD, Cont and Metal1). The two rings share the side between the rows, which keeps the cascode node short.

| cell | contact columns (common source, cascode) | source strip | drain strip (common source) | cascode strips | reach |
|---|---|---|---|---|---|
| cascode_core | 3, 2 | 0.61 µm, 2 Via1 across | 1.29 µm | 0.61 µm, 0.8 µm past the overlap | 0.66 |
| cascode_core_1um | 3, 2 | 0.61 µm, 2 Via1 across | 1.29 µm | 0.61 µm, 0.8 µm past the overlap | 0.55 |
| stage_core | 2, 2 | 0.21 µm, 1 Via1 across | 1.01 µm | 0.61 µm, 0.8 µm past the overlap | 0.66 |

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

`make check-core` runs the wiring and source drop readings of every cell at the bias of the transient cost study with their limits, and `make check` runs it with the current density report. Earlier drawings were read with the same commands on netlists that `signoff extract` had written from them: the first drawing (ABBA rows, commit 6afebb7), the first mirrored drawing (commit 59bd34d, before the gate straps, the vss pin on the centre line and the output plates) and the straps drawing (Metal2 straps along each row over the fingers, one Via1 a drain column, commit ac4a6cc; cascode_core read with its design file set to 2 µm fingers).

| figure | cascode_core | cascode_core_1um | stage_core | run |
|---|---|---|---|---|
| area | 413.5 µm² (43.76 by 9.45 µm) | 325.6 µm² (43.76 by 7.44 µm) | 1032.7 µm² (109.28 by 9.45 µm) | `signoff run`, CELL.area_um2, and the LEF |
| area, straps drawing | 292.4 µm² (32.20 by 9.08 µm) | 241.2 µm² (32.20 by 7.49 µm) | 714.4 µm² (78.68 by 9.08 µm) | the LEF of commit ac4a6cc |
| wiring capacitance, all nets | 65.04 fF | 54.51 fF | 187.37 fF | wiring, total_wiring_ff, equal to the pex figure of `signoff run` |
| wiring capacitance, straps drawing | 59.77 fF | 56.26 fF | 179.99 fF | the same on commit ac4a6cc |

### Wiring capacitance of the halves

Each figure is the sum of the extracted capacitors between the net and every other net. The partners agree to the last printed digit on every drawing since the first mirrored one (limits 0.5 fF for dp and dn, 0.3 fF for the others), so one figure stands for both.

| net | cascode_core, first drawing (fF) | cascode_core, straps, 2 µm (fF) | cascode_core, now (fF) | cascode_core_1um, first drawing (fF) | cascode_core_1um, straps (fF) | cascode_core_1um, now (fF) | stage_core, straps (fF) | stage_core, now (fF) |
|---|---|---|---|---|---|---|---|---|
| dp, dn | 14.52, 11.61 | 9.13 | 10.34 | 25.77, 20.38 | 8.30 | 7.78 | 23.13 | 25.30 |
| d1p, d1n | 15.27, 15.53 | 15.17 | 16.37 | 21.04, 24.93 | 14.47 | 12.66 | 46.12 | 51.08 |
| gp, gn | 2.15, 2.07 | 3.74 | 5.27 | 3.86, 3.72 | 3.53 | 5.81 | 15.61 | 16.10 |

The couplings between the RF nets of one side moved as follows from the straps drawing to now.

| coupling | cascode_core, straps, 2 µm (fF) | cascode_core, now (fF) | cascode_core_1um, straps (fF) | cascode_core_1um, now (fF) | stage_core, straps (fF) | stage_core, now (fF) |
|---|---|---|---|---|---|---|
| d1p to dp | 2.36 | 3.63 | 2.02 | 1.92 | 6.57 | 9.98 |
| gp to d1p | 0.30 | 1.01 | 0.24 | 1.79 | 1.22 | 3.36 |

In stage_core the rise of d1p to dp lies in the Metal1 columns, which stand 0.55 µm apart now against 0.62 µm on the straps drawing, where the cascode strips overlap, and at the drain bus. The drain strips therefore run 1 µm past their Metal1 before they meet the bus; with the bus 0.1 µm above the columns (tests/faults/drain_bus_low.patch applied to a copy, then `make check-core`) it reads 11.11 fF, and `make check-core` holds stage_core to 10 fF. That limit came from the first review of the finger metal; the second review found that it does not keep k at 1.2 with the couplings scaled by 1.5 (design review, M16). The rise of gp to d1p lies at the ends of the wider drain columns, which face the gate rail and its strap 0.22 µm away. While the drawing was developed, drain strips reaching down to the rail strap read 5.96 fF and a full-width column end 4.03 fF, on intermediate states of the compiler that are not kept, so the drain column ends in one contact under narrow Metal1 and its strip starts above it. The contacts of two fingers, and so the wider columns, are what the current asks for (Current density below).

The wider columns also carry more junction. The diffusion areas that the extraction gives the d1p terminals (drains of the common-source fingers and sources of the cascode fingers) add up to 54.72 µm² a side in stage_core against 28.88 µm² on the straps drawing, and those of dp to 32.96 against 17.32 µm² (20.00 and 12.80 against 9.12 and 6.68 µm² in cascode_core). This capacitance lies from each node to the substrate, where the interstage spiral and the output transformer tune it out, while d1p to dp lies across the cascode, where it sets the least k (design review, E2 and M10).

### Source drop and quiescent current

Each drain is fed from 2.5 V through 15.08 Ω (its half of the output winding of the transient cost bench), tt at 27 °C. The drop is the voltage of each common-source source terminal of the extracted netlist over the vss pin. The bias of the transient cost study is VG1 = 0.9 V and VG2 = 2.3 V, where the 4 mV limit applies. The sized stage sits at 1.0 V and 2.49 V (designs/stage.toml; 2.47 V for attempt 1), and 1.3 V with 2.5 V stands for the top of the bias range.

| cell | drawing | VG1, VG2 (V) | source drop (mV) | current, extracted (mA) | current, schematic (mA) | shortfall |
|---|---|---|---|---|---|---|
| cascode_core, 4 µm | first | 0.9, 2.3 | 12.24 to 12.85 | 5.273 | 5.609 | 6.0% |
| cascode_core, 4 µm | straps | 0.9, 2.3 | 1.60 to 2.77 | 5.525 | 5.609 | 1.5% |
| cascode_core, 4 µm | straps | 1.0, 2.47 | 2.28 to 3.94 | 7.863 | 8.003 | 1.7% |
| cascode_core, 4 µm | straps | 1.3, 2.5 | 3.91 to 6.76 | 13.48 | 13.97 | 3.5% |
| cascode_core | now | 0.9, 2.3 | 1.24 to 2.11 | 5.163 | 5.210 | 0.9% |
| cascode_core | now | 1.0, 2.49 | 1.79 to 3.05 | 7.459 | 7.537 | 1.0% |
| cascode_core | now | 1.3, 2.5 | 3.22 to 5.46 | 13.37 | 13.52 | 1.1% |
| cascode_core_1um | first | 0.9, 2.3 | up to 13.68 | 2.264 | 2.409 | 6.0% |
| cascode_core_1um | straps | 0.9, 2.3 | 1.02 to 1.74 | 2.385 | 2.409 | 1.0% |
| cascode_core_1um | now | 0.9, 2.3 | 1.19 to 2.13 | 2.386 | 2.409 | 1.0% |
| cascode_core_1um | now | 1.0, 2.49 | 1.74 to 3.10 | 3.479 | 3.517 | 1.1% |
| cascode_core_1um | now | 1.3, 2.5 | 3.19 to 5.67 | 6.371 | 6.448 | 1.2% |
| stage_core of attempt 1 | first mirrored | 0.9, 2.3 | up to 24.29 | 22.06 | 24.33 | 9.3% |
| stage_core of attempt 1 | first mirrored | 1.0, 2.47 | up to 34.31 | 31.16 | 34.80 | 10.5% |
| stage_core of attempt 1 | straps | 0.9, 2.3 | 3.71 to 4.86 | 23.73 | 24.33 | 2.5% |
| stage_core of attempt 1 | straps | 1.0, 2.47 | 5.29 to 6.92 | 33.78 | 34.80 | 2.9% |
| stage_core of attempt 1 | straps | 1.3, 2.5 | 8.84 to 11.55 | 56.39 | 59.65 | 5.5% |
| stage_core | straps | 0.9, 2.3 | 3.58 to 5.15 | 19.61 | 20.09 | 2.4% |
| stage_core | straps | 1.0, 2.49 | 5.11 to 7.35 | 27.98 | 28.78 | 2.8% |
| stage_core | straps | 1.3, 2.5 | 7.79 to 11.23 | 42.70 | 44.72 | 4.5% |
| stage_core | now | 0.9, 2.3 | 3.14 to 6.81 | 19.61 | 20.09 | 2.4% |
| stage_core | now | 1.0, 2.49 | 4.49 to 9.73 | 28.02 | 28.78 | 2.7% |
| stage_core | now | 1.3, 2.5 | 7.00 to 15.21 | 43.68 | 44.72 | 2.3% |

The two sides of every cell draw the same current to within 0.001% (side_imbalance_pct). On the first mirrored drawing the vss pins sat at both cell edges, the extraction anchored the port at one of them, and the sides of stage_core differed by 1.8% at 0.9 V. With the source strips of the common-source row left with one row of Via2 each (tests/faults/source_via2_one_row.patch applied to a copy, then `make check-core`), cascode_core reads 4.46 mV, and the planted fault of that name must fail the check.

stage_core meets neither 4 mV at 0.9 V nor at its own bias. On the straps drawing most of its drop lay in each source column. Now the drop grows from 3.14 mV at the fingers nearest the pin to 6.81 mV toward the ends of the row, so most of it lies along the Metal3 sheet, which carries each side's source current to the single pin on the centre line (design review, M14). A block that ties the sheet along the whole bottom edge sees less. `make check-core` prints it without holding it (design review, M4).

## Current density

`make check-current` extracts every cell and runs `python3 -m aitch_bias.checks.current_density build/extracted/CELL.spice --design designs/CELL.toml`. It takes the largest finger current of each pair from an operating point of the extracted cell at the quiescent bias of designs/stage.toml (VG1 = 1.0 V, VG2 = 2.49 V) and at the top of the sizing's bias grid (1.5 V and 2.5 V, VG2 cut at VDD), at tt, ss and ff, and the conductors from the compiler that drew the cell. For every column that is its contacts, its Via1, its Metal1 and its Metal2 strip, and for the sources of the common-source row the Via2 to the sheet. Beyond the columns it is the Metal3 sheet, the cascode node plate, the Via2 of the drain bus and the output plate, each with the current of every finger of a side. The current along the Metal1 of a column and along its Metal2 comes from a resistor ladder of the two metals and the vias between them (aitch_bias/compiler/current.py), solved with the kit's typical and high-end sheet and via resistance (Metal1 110 and 135 mΩ a square, Metal2 88 and 103 mΩ, 9 and 20 Ω a Via1 or Via2), and the larger figure counts. A high via resistance shares the current more evenly between the vias of a column and leaves more of it on the Metal1. `make check` runs the check as `make report-current`, which fails only when the check cannot run, and `make check-current` fails on a cell above a limit.

Every cell passes. Every figure below is at ff, −40 °C, at the top of the grid, where each cell is worst.

| conductor | limit | cascode_core | cascode_core_1um | stage_core |
|---|---|---|---|---|
| largest common-source finger current | | 1.22 mA | 0.59 mA | 0.96 mA |
| contacts | 0.3 mA a cut | 51% | 44% | 58% |
| Metal1 of a column | 1 mA/µm | 73% (the narrow end of a drain column, 0.21 µm) | 63% | 84% |
| Via1 | 0.4 mA a cut | 77% | 74% | 96% (5 cuts, a source column) |
| Metal2 strip | 2 mA/µm | 95% (common-source drain, 1.29 µm) | 48% | 95% (common-source drain, 1.01 µm) |
| Via2 | 0.4 mA a cut | 61% | 74% | 96% |
| Metal3 | 2 mA/µm | 25% | 12% | 29% |

On the straps drawing every cell failed: stage_core carried 458% on the single Via1 of a common-source drain column, 727% on its Metal1 and 102% on its contacts (cascode_core at 4 µm 596%, 1857% and 144%). With the drain columns of the common-source row taken back to one Via1 (tests/faults/drain_via1_single.patch applied to a copy, then `make check-current`), every cell fails again, stage_core at 473% on that Via1.

stage_core is drawn close to the limits: its source columns carry 96% of their five Via1 and five Via2, and its drain strips 95%. A source column with two via columns would need three contact columns under both nets, and so more drain junction and a longer row.

The end-to-end test (tests/test_current_density.py) builds and extracts cascode_core, counts the Via1 of each common-source drain column and the Via2 of each source column in the built GDS, holds the map's counts to them, and holds the check's Via1 figure to twice the largest finger current of the run's log over 0.4 mA a cut. Unit tests solve the ladder against hand calculations (tests/test_compiler.py).

### An attempt with strips

Commit 988e03e drew every column with a Metal2 and a Metal3 strip over its whole length, joined by Via1 and Via2 at every via row, sent the drains and the sources of each row out on opposite sides to buses (the common-source sources across the gate rail to a vss bus under the row, the cascode node to a bus between the rows), strapped the gate rails on Metal4 through via stacks between the source strips, drew the strips as narrow as a design drain current of 0.5 or 0.65 mA/µm allowed, and gave cascode_core 1.6 µm fingers, since a column of its 4 µm fingers carries 4.7 mA. Every cell then passed the check, with stage_core at 93% on Metal1 and 86% on Via1 at worst. The attempt was reverted, because its strips cost more capacitance than the stage can take (design review, M10 to M15). The present drawing keeps the idea of nets leaving on opposite sides, but runs d1 and dp side by side in the cascode row only over the overlap of their reaches, on Metal2 alone, and lifts the common-source sources to Metal3 instead of leading them under the gate rail.

The wiring capacitance of the halves (`python3 -m aitch_bias.extracted wiring build/extracted/CELL.spice --cell CELL` after `signoff extract`), before on the straps drawing and after on the strips drawing:

| net | cascode_core, straps, 4 µm (fF) | cascode_core, straps, 1.6 µm (fF) | cascode_core, strips, 1.6 µm (fF) | cascode_core_1um, straps (fF) | cascode_core_1um, strips (fF) | stage_core, straps (fF) | stage_core, strips (fF) |
|---|---|---|---|---|---|---|---|
| dp, dn | 7.14 | 10.23 | 13.66 | 8.30 | 9.37 | 23.13 | 47.09 |
| d1p, d1n | 10.22 | 16.93 | 26.65 | 14.47 | 18.06 | 46.12 | 99.79 |
| gp, gn | 1.76 | 4.03 | 7.07 | 3.53 | 6.20 | 15.61 | 26.09 |

The straps drawing of cascode_core at 1.6 µm was read from the compiler of commit 03f6dbf with the finger width of the strips attempt. In stage_core the coupling from d1p to dp rose from 6.57 to 30.64 fF, d1p to vss from 26.53 to 44.80 fF, d1p to vg2 from 11.54 to 16.16 fF and gp to d1p from 1.22 to 7.10 fF. The common-source source drop of stage_core at VG1 = 0.9 V, VG2 = 2.3 V read 2.94 to 5.08 mV with 1.5 µm of room under the row for the vss bus (4.58 to 9.10 mV without it), against 3.58 to 5.15 mV on the straps drawing.

## Known limits

- Each pair is drawn as one row. stage_core is 109.3 µm long and 9.5 µm high, 39% longer than on the straps drawing, because every column is wider. Folding a pair into several rows is not built yet.
- The extracted devices carry pre_layout=0. At the gates of cascode_core and stage_core the extraction gives about a fifth less capacitance than the schematic, while on cascode_core_1um the extracted gate capacitance is close to the schematic's. At the drains of cascode_core it gave 19.1 fF against 29.8 fF on the 4 µm straps drawing (the study Transient cost of the extracted cascode core), because the drawing carries less drain wiring than the model's allowance assumes. On stage_core the drains show the same at a larger scale (design review, M1).
- The finger metal carries the current of the operating points that the check reads, the quiescent bias and the top of the bias grid. The currents under RF drive wait for the power bench.
- The cascode gate rail is Metal1 fed from both cell edges; its resistance has not been read from the extraction.
