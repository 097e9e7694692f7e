# Stage sizing, attempt 1: the plain cascode

This is the first of the three recorded S21 attempts at the ss corner (architecture, Feasibility). The stage is the plain transformer-coupled cascode, with no interstage inductor, sized by `aitch-bias size` on the schematic. It answers how much S21 the plain stage reaches at 24 GHz between 100 Ω differential ports when the transformers are the project's own geometric model and every RF device is simulated finger by finger.

S21 at 24 GHz is 8.33 dB at tt, 5.24 dB at ss and 10.90 dB at ff. The specification asks for 8 dB at every corner, so the plain stage meets it at tt and ff and misses it at ss by 2.76 dB. Stability is far from binding: the least Rollett k from 1 to 50 GHz is 7.76 (ff), and every one of the 480 simulated candidates had k above 3.5 at every corner and bias (build/size/trials.csv of `make size`).

## The sized stage

designs/stage.toml holds the chosen stage (trial 410 of the search below).

| part | value |
|---|---|
| common-source pair | sg13_lv_nmos, 72 µm a side in 24 fingers of 3 µm, L = 0.13 µm |
| cascode pair | sg13_hv_nmos, 132 µm a side in 44 fingers of 3 µm (r = 1.83), L = 0.45 µm |
| RF/CF feedback | open |
| quiescent bias | VG1 = 1.00 V, VG2 = 2.47 V |
| input transformer | octagon 64 µm; primary 3 turns of 2.65 µm at 5 µm on TopMetal2, secondary 3 turns of 3.8 µm at 2 µm on TopMetal1, tapped |
| output transformer | octagon 144 µm; primary 2 turns of 15.8 µm at 5 µm on TopMetal2, tapped; secondary 1 turn of 17.25 µm on TopMetal1 |

The model gives these transformers (models/transformer.lib, written by `make models` from the design file; every figure of the table is printed by `aitch-bias transformer designs/stage.toml --out build/models/transformer.lib --loss`):

| transformer | Lp (pH) | Ls (pH) | k | Qp, Qs at 24 GHz | interwinding C (fF) | insertion loss at 24 GHz | least up to 30 GHz |
|---|---|---|---|---|---|---|---|
| input | 496.5 | 584.6 | 0.80 (clamped from 0.856) | 14.3, 12.2 | 32.2 | 0.783 dB | 0.726 dB at 30 GHz |
| output | 553.1 | 241.2 | 0.671 | 15.0, 15.0 (clamped from 40.1, 30.7) | 94.2 | 0.815 dB | 0.809 dB at 27.75 GHz |

The insertion loss is 1/G_max of the transformer alone between floating ports. Both stay above the 0.6 dB up to 30 GHz of the best published on-chip transformer, which the architecture sets as the least loss a model here may claim. tests/test_transformer_loss.py holds the committed models to it, shows 0.72 dB for two windings at the model's ceilings (k = 0.8, Q = 15), and shows that a lossless pair at k = 0.99 would be caught. Above 30 GHz the input transformer's Q passes 15 (the clamp acts at 24 GHz only) and its loss falls to 0.593 dB at 50 GHz (the same command), outside the range of that bound.

## Results

`aitch-bias evaluate designs/stage.toml --views fingers,plain,merged` (`make study-stage`), per-finger view:

| corner | bias | S21 at 24 GHz (dB) | peak S21 (dB at GHz) | least k (at GHz) | least μ | current a side (mA) | V(d1p) (V) |
|---|---|---|---|---|---|---|---|
| tt | quiescent | 8.33 | 8.58 at 23.25 | 11.20 (19.25) | 1.022 | 17.43 | 0.756 |
| ss | quiescent | 5.24 | 5.45 at 23.25 | 16.68 (19.75) | 1.022 | 13.26 | 0.723 |
| ff | quiescent | 10.90 | 11.18 at 23.25 | 7.76 (19.00) | 1.022 | 22.12 | 0.826 |
| tt | top | −0.21 | 0.04 at 23.25 | 27.04 (19.25) | 1.022 | 33.77 | 0.317 |
| ss | top | −1.46 | −1.23 at 23.25 | 31.71 (19.50) | 1.022 | 26.43 | 0.297 |
| ff | top | 1.19 | 1.42 at 23.25 | 22.18 (19.25) | 1.022 | 42.64 | 0.359 |

The top of the bias range is VG1 = 1.50 V (0.5 V over its quiescent value) and VG2 = 2.50 V (0.25 V over it, held at VDD). The least μ is 1.022 at 1 GHz in every run, where both transformers are nearly a short and both ports reflect almost fully. The common-source drain (V(d1p), equal to V(d1n) at DC) stays well under the 1.5 V limit.

The same figures came out of a second simulation: doc/studies/stage_sizing/second_simulation.sh runs the committed sparam bench through `signoff sim --schematic` on the stage written as a stand-in cell named pa_driver, with signoff's own models and corners. It printed s21_db 8.3321, 5.2398 and 10.905 dB and k_min 11.204, 16.683 and 7.7599 at tt, ss and ff, equal to the table to the printed digits. The same script's mismatch run at tt (10 samples, as the s21_mc row takes) gave S21 from 8.320 to 8.348 dB, a standard deviation of 0.008 dB, and k_min from 11.18 to 11.23.

### What the modelling choices cost

The same sizes in the other two device views (the same `evaluate` run):

| view | S21 tt / ss / ff (dB) | peak S21 at tt | least k tt / ss / ff |
|---|---|---|---|
| per finger, rfmode=1 (as the compiler draws) | 8.33 / 5.24 / 10.90 | 8.58 dB at 23.25 GHz | 11.20 / 16.68 / 7.76 |
| per finger, rfmode=0 | 7.79 / 4.90 / 10.24 | 8.96 dB at 26.50 GHz | 8.98 / 12.65 / 6.48 |
| merged, one ng=24 and one ng=44 instance a side, rfmode=1 | −6.60 / −9.50 / −4.37 | −6.59 dB at 23.25 GHz | 12.81 / 15.37 / 10.91 |

The plain model has about 10% less gate capacitance (130 against 143 fF for 24 fingers at 24 GHz in merged_gate.sp), so the stage tuned for the RF model peaks 3 GHz higher and loses 0.5 dB at 24 GHz, although its peak is 0.4 dB higher. The merged device is far worse, for a reason the architecture did not list. In doc/studies/stage_sizing/merged_gate.sp one ng=24 instance of 72 µm shows 42.0 Ω of series gate resistance against 3.84 Ω for 24 separate fingers, and at 24 GHz 73 fF of apparent gate capacitance and 47 mS of gm against 143 fF and 57 mS (both draw 17.4 mA at V_GS = 1.0 V). The input transformer steps 100 Ω down to a gate of a few ohms, so the extra gate resistance takes most of the signal. A sizing on merged devices would have chosen another stage, so the merged row is not the error of a merged search, only the error of reading this stage with merged devices.

### The same sizes drawn

stage_core is the core of this stage drawn by the compiler (doc/cascode_core.md). With the transformers and ideal bias unchanged, `aitch-bias evaluate designs/stage.toml --views fingers,prelayout0,extracted`, run after `make check-core` has extracted stage_core, gives:

| view | S21 tt / ss / ff (dB) | peak S21 at tt | least k tt / ss / ff |
|---|---|---|---|
| per finger, rfmode=1 (as above) | 8.33 / 5.24 / 10.90 | 8.58 dB at 23.25 GHz | 11.20 / 16.68 / 7.76 |
| per finger, pre_layout=0 | 6.30 / 2.92 / 9.11 | 9.55 dB at 29.25 GHz | 9.44 / 13.80 / 6.57 |
| extracted stage_core | 7.48 / 4.28 / 10.09 | 10.84 dB at 28.00 GHz | 3.61 / 4.62 / 2.85 |

The drawn core loses 0.8 to 1.0 dB at 24 GHz against the schematic, and its gain peaks 4.75 GHz higher and 2.3 dB taller. The schematic's layout allowance (pre_layout=1) adds more drain capacitance than the drawing carries, so the output transformer was tuned for a capacitance that the layout does not have (design review, M1). This is not yet an S21 attempt after extraction, since the stage was not re-sized on its drawn core.

## The search

`aitch-bias size` (`make size`) runs a seeded TPE search (optuna 5.1.0, multivariate and grouped, with a constant liar so that eight trials are asked together). Each trial is one stage. It is simulated with the committed sparam bench at tt, ss and ff, once at the quiescent bias and once at the top of the bias range, six `sp` runs from 1 to 50 GHz, each with an `op` before it. The corners are read from the locked limits file (MOS, RES and CAP corner and temperature). The stage in the runs is the compiler's device list, one `ng=1`, `rfmode=1` instance per finger, with rppd and cmim from the kit for RF and CF, ideal sources for VG1 and VG2, and the two transformers from the model.

| variable | range |
|---|---|
| finger width | 1, 2, 3 or 4 µm, the same for both pairs |
| common-source fingers a side | 4 to 32, even |
| cascode ratio r | 1 to 3, rounded to an even count of cascode fingers |
| RF/CF | open, or rppd 2 µm wide and 1 to 40 µm long in series with a square cmim of 4 to 30 µm |
| VG1_q, VG2_q | 0.6 to 1.0 V, 2.2 to 2.5 V |
| each transformer | octagon of 40 to 160 µm; primary 1 to 3 turns, secondary 1 to 4 turns; each winding's spacing 2 to 5 µm and its width as a fraction of the room its turns leave with the inner diameter at 20% or more |

The objective is S21 at 24 GHz at ss at the quiescent bias. A stage is feasible when k > 1 and μ > 1 at every point from 1 to 50 GHz in all six runs, and the quiescent common-source drain is at most 1.5 V in all six. A candidate whose geometry the transformer model refuses is told to the sampler as pruned and never simulated. A failed run is recorded with its log under build/size/runs/failures/, and its trial is told as failed, never scored.

| figure | value |
|---|---|
| command | `make size`, that is `aitch-bias size --trials 480 --seed 1` |
| trials | 487 asked, 480 simulated, 7 refused, 0 failed, 480 feasible |
| best S21 at ss after 100, 200, 300, 400, 480 simulated trials (build/size/trials.csv) | 4.41, 4.83, 5.06, 5.23, 5.24 dB |
| wall time | 1090 s of search (printed by `make size`), and 18 min 11 s for `time make size` in a clean clone, on 8 workers with one ngspice thread each. An earlier run with the same seed gave an identical build/size/trials.csv in 1092 s; its files were not kept. |

Read from build/size/trials.csv of that run: the seven refused candidates had a winding that is already capacitive at 24 GHz (six) or a winding whose two closed forms differ by 15% (one). The search is deterministic for a seed, because the batch size is fixed at eight whatever the core count. Its figures are in build/size/trials.csv, one row a trial.

## Reading the result

- The search ran to the top of its VG1 range (1.0 V) and VG2 near its top (2.47 V), and to large devices. The VG1 range ends at 1.0 V so that the top of the bias range, 0.5 V higher, stays under the 1.65 V V_GS limit of the lv device (SG13G2 Process Specification, section 2.1) with some room. The stage draws 17.4 mA a side at tt, more than twice the 8.0 mA of the feasibility study's plain stage. The sizing has no bound on DC power yet, so it buys gain with current. The back-off saving and PAE will need that bound.
- The gain curve flattens (0.18 dB gained over the last 180 trials), so more trials of this search would not close a 2.76 dB gap. The feasibility study reached 5.7 dB at ss for the plain stage with lumped transformers at the model's ceilings (k = 0.8, Q = 15, 5 fF at each end). Our geometric model adds the real interwinding and substrate capacitance, and only one transformer reaches the k ceiling, so 5.24 dB is in line with it.
- At the top of the bias range the common-source drain falls to 0.30 to 0.36 V and S21 falls by 6.7 to 9.7 dB: the cascode node drops as the current doubles. This is the plain stage's form of finding L1 of the design review, and the large-signal checks of sizing will have to judge it.
- The input match is narrow. A gate capacitance a quarter lower (the merged view, and finding W1, where the extracted common-source gate of cascode_core shows 22% less than the schematic) detunes it. The drawn core (above) shows that the output side detunes too.

## Not run

- Layout of the whole stage: only its core is drawn (stage_core, without inductors, feedback or bias network). The pre-layout S21 row and the extracted comparison of finding F7 wait for the drawn stage.
- Large-signal checks (P1dB, lv drain swing), the common mode and the kick, and the crossings.
- Mismatch beyond the samples at tt noted above, and the transformer model at any corner: the model is fixed, with the metal resistance taken at 85 °C.
- The second and third S21 attempts (series inductor, shunt resonance at the cascode node).
