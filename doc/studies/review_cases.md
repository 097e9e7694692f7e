# Review cases: runs and figures

Five cases came from a second reading of the plan, before any of the parts they concern were built. We ran the shortest deck that shows each case with the kit's models, and this note gives the command, what the deck printed and what the figures show. The decks are in doc/studies/review_cases/. The design review table (section Cases from a second reading of the plan) gives the rule adopted for each case, and the bench rules hold those rules.

Every deck runs with one thread (`set num_threads=1`) in ngspice 45, from a copy beside the kit's `.spiceinit`:

```sh
mkdir -p build/review_cases
cp doc/studies/review_cases/*.sp build/review_cases/
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review_cases/
cd build/review_cases
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
ngspice -b vg2_settling.sp
```

The other decks are run the same way, each with `ngspice -b DECK`.

## R1, VG2 settling against the power bench

`ngspice -b vg2_settling.sp`

The deck is the VG2 node alone: R2 = 250 kΩ from VDD, R3 = 1 MΩ to VG1, and a bypass capacitor that puts the pole at 50 kHz. These values are illustrative. They give the quiescent VG2 of 2.2 V at VG1 = 1.0 V that the architecture asks for. VG1 steps from 1.0 to 1.3 V at 1 to 2 ns, as the fast-attack network would. A second copy of the node starts preset to its settled value.

| figure | value |
|---|---|
| tau_us | 3.18 |
| vg2_final_v | 2.26 |
| settled_at_90ns_pct | 2.74 |
| missing_at_90ns_mv | 58.4 |
| settled_at_240ns_pct | 7.2 |
| missing_at_240ns_mv | 55.7 |
| implied_offset_mv (started at quiescent) | 58.4 |
| implied_offset_preset_mv | 0.03 |

After 88 ns of a 3.2 µs time constant, VG2 has made under 3% of its move and is still 58 mV low. At 240 ns, almost twice the longest (131 ns) that the transient cost study (Transient cost of the extracted cascode core, section Power bench budget) allows one block of the power run, it is still 56 mV low. The lv drain voltage follows VG2 almost one for one, so a bench of this length understates lv_vds_peak_v at the top steps by about that much. The implied offset (the mean current into the bypass capacitor times the node's DC resistance) reads the same 58 mV on the node started at rest and 0.03 mV on the preset node, so it tells a settled node from an unsettled one within a single short run.

## R2, least power inside the gain window

`ngspice -b sweep_window.sp`

One sg13_lv_nmos finger (W = 1 µm, L = 0.13 µm, ng = 1, rfmode = 1) at tt, 27 °C, V_DS = 1.2 V, with VG1 swept from 0.5 to 1.2 V. The gm at VG1 = 1.0 V stands in for G0 at an illustrative quiescent bias, and the drain current stands in for DC power.

| figure | value |
|---|---|
| dip_1db_mv | 89.3 |
| saving_1db_pct | 27.8 |
| dip_03db_mv | 31.3 |
| saving_03db_pct | 10.1 |

A gain window of 1 dB is met 89 mV below the quiescent VG1 with 28% less current, so a least-power search goes there and sits on the window edge. Narrowing the window to 0.3 dB still leaves a point 31 mV below the quiescent bias that saves 10%. The tighter window alone does not stop the dip, and the floor at the quiescent bias is needed as well.

## R3, Mb1 drain path against V_DS

`ngspice -b mb1_drain_path.sp`

Mb1 is one sg13_hv_nmos (W = 10 µm, L = 2 µm) at tt, 27 °C, drain on Vbias = 1.5 V with the ripple on it, source into 100 kΩ standing for the VG1 node. The gate is stepped from 1.8 to 2.5 V as a DC stand-in for the rising mean current under drive. Each step prints the operating point and the drain path alone, −20·log10 |v(vg1)/v(vbias)| at 1 MHz.

| gate (V) | vg1_v | mb1_vds_v | drain_path_rejection_db |
|---|---|---|---|
| 1.8 | 0.815 | 0.685 | 45.7 |
| 2.0 | 0.962 | 0.538 | 43.5 |
| 2.2 | 1.111 | 0.389 | 39.4 |
| 2.3 | 1.186 | 0.314 | 35.0 |
| 2.4 | 1.259 | 0.241 | 26.5 |
| 2.5 | 1.328 | 0.172 | 14.9 |

While V_DS stays near 0.4 V or more, the drain path rejects Vbias ripple by about 39 dB or better. Once VG1 climbs to within a few hundred millivolts of Vbias, which is how Vbias caps VG1, the rejection of this path falls by 30 dB. The rest-point psrr run never sees this.

## R4, rhigh over corner and temperature

`ngspice -b rhigh_typ.sp` and `ngspice -b rhigh_bcs.sp`

One rhigh resistor (w = 0.5 µm, l = 20 µm) and, for comparison, one rppd of the same size, measured at 10 mV. The second deck also prints the loss of rejection from −40 °C to 85 °C for a path set by one rhigh pole, and the in-phase sum of three equal paths.

| figure | value |
|---|---|
| rhigh_typ_27c_ohm | 65,082 |
| rhigh_bcs_m40c_ohm | 56,887 |
| rhigh_bcs_85c_ohm | 42,715 |
| rppd_typ_27c_ohm | 10,296 |
| rppd_bcs_m40c_ohm | 9,202 |
| rppd_bcs_85c_ohm | 9,375 |
| rejection_loss_hot_db | 2.49 |
| sum_32_db | −22.46 |
| sum_36_db | −26.46 |

The kit's resistor model gives rhigh a first-order coefficient of −2300 ppm/K, so with bcs passives it is lowest hot, 34% below typical against 13% below when cold (by calculation from the resistances of rhigh_typ.sp and rhigh_bcs.sp). With the bcs cmim at 0.9 of its typical value (the kit's capacitor corner library), a pole placed at 50 kHz nominal moves to 63.6 kHz at bcs −40 °C and to 84.6 kHz at bcs 85 °C (by calculation from these figures). A one-pole rhigh path therefore loses 2.5 dB of rejection at 85 °C against −40 °C. rppd runs the other way (+170 ppm/K) but moves only 0.16 dB over the range, so bcs at 85 °C is the binding case of the budget. Three in-phase paths at −32 dB sum to −22.46 dB and miss the 26 dB row by 3.5 dB. At −36 dB each they sum to −26.46 dB, a margin of only 0.46 dB.

Moving a one-pole path from −32 dB at −40 °C to −36 dB at 85 °C asks for 4 + 2.49 dB more filtering, which takes its nominal pole from 50 kHz to about 24 kHz and its time constant to about 6.7 µs (by calculation). This makes the settling of R1 slower still.

## R5, a growing common-mode mode through the kick windows

`ngspice -b kick_windows.sp`

The deck builds the common-mode swing at the cascode node directly, as a direct response with a peak of 1 at 50 ps plus a 10 GHz mode that starts at 5% of it. The mode grows with τ = 10 ns, holds its amplitude, or decays with τ = 2 ns. Each case is measured over the present window (4 to 5 ns against the first nanosecond) and the two late windows (15 to 20 ns against 5 to 10 ns), on a 1 ps step to 20 ns.

| mode | cm_decay_ratio | cm_late_ratio |
|---|---|---|
| growing, τ = 10 ns | 0.081 | 2.72 |
| steady | 0.049 | 1.00 |
| decaying, τ = 2 ns | 0.0066 | 0.0067 |

The growing mode and the steady one both pass the present limit of 0.1, because the first-nanosecond peak holds the direct response. The late-window ratio separates them at once. For a mode with growth time constant τ it is exp(10 ns/τ), so it reads 2.72 for the growing mode, 1 for the steady one and well below 1 for the decaying one.
