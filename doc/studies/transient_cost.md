# Transient cost of the extracted cascode core

The cell cascode_core is the RF core that both blocks share, without feedback or bias network. As timed here, each side had a common-source device of 4 sg13_lv_nmos fingers (4 µm, L = 0.13 µm) under a cascode of 8 sg13_hv_nmos fingers (4 µm, L = 0.45 µm), every finger its own rfmode=1 instance, and each pair has a dummy finger at either end. We timed a 24 GHz transient of its extracted netlist, with RC parasitics, before the power bench is written, because the architecture (Run budget) asks that the staircase be cut to fit the measured cost.

## Bench

The testbench benches/transient_cost.sp places the core between two lumped transformers made of plain coupled inductors. The same deck runs on the schematic and on the extracted netlist, which is given as the second file on the ngspice command line.

- The source is 100 Ω differential at 24 GHz with −10 dBm available.
- The input transformer has a 0.75 nH primary and a 3 nH centre-tapped secondary to gp and gn, with the centre tap at VG1 = 0.9 V.
- The output transformer has a 3 nH centre-tapped primary across dp and dn, with the centre tap at VDD = 2.5 V, and a 0.75 nH secondary into 100 Ω.
- Both transformers have k = 0.7 end to end, 0.5 between the halves of a centre-tapped winding, and the series resistance of Q = 15 at 24 GHz in every winding.
- VG2 = 2.3 V comes from an ideal source.

The tuned windings are 3 nH rather than a few hundred pH, because this core is small. At the quiescent point it presents 32.5 fF at gp in the schematic and 25.3 fF extracted, and 29.8 and 19.1 fF at dp (gate_capacitance.sh, see below). 3 nH end to end resonates 15 fF differential at 24 GHz. Before each transient the deck runs an AC sweep from 10 to 50 GHz and prints the transducer gain at 24 GHz and the frequency of its peak. The windings were chosen for the schematic, whose gain peaks at 23.5 GHz. The extracted drains carry less capacitance than the schematic's, so the extracted netlist peaks at 29.25 GHz. Its gain at 24 GHz is still 0.4 dB higher than the schematic's, because its gate resistance is lower.

The run is `tran 1p 5n 0 2p` with `set num_threads=1`. The time points are ngspice's accepted time points. The wall time is the difference of ngspice's elapsed clock, printed by `rusage` just before and just after the transient, so it leaves out netlist loading and the AC sweep and includes the initial operating point. The corners swap the MOS library (mos_tt, mos_ss, mos_ff) and set the temperature of the binding corner (27, 85 and −40 °C). The bench holds no kit resistor or capacitor, so the RES and CAP corners do not apply.

Every run has its own folder under build/studies/transient_cost/, named below, holding the deck as run, the kit's .spiceinit and ngspice.log.

## Results

All figures are of the mirrored drawing of the core with Metal2 straps and 4 µm fingers, as it stood up to commit ac4a6cc, from `make study-transient` on an otherwise idle machine. The cell is now drawn in 2 µm fingers with finger metal sized to the current density limits (doc/cascode_core.md), and the study has not been repeated on it. The tt runs were made four times each (the folders with the suffixes _1 to _3 are the repeats).

| run | netlist | corner | time points | wall time (s) | ms per point |
|---|---|---|---|---|---|
| schematic_tt | schematic | tt | 2528 | 5.14 | 2.04 |
| schematic_tt_1 to _3 | schematic | tt | 2528 | 4.41 to 5.17 | 1.75 to 2.05 |
| extracted_tt | extracted | tt | 2529 | 6.93 | 2.74 |
| extracted_tt_1 to _3 | extracted | tt | 2529 | 7.01 to 8.59 | 2.77 to 3.40 |
| schematic_ss | schematic | ss | 2527 | 4.73 | 1.87 |
| extracted_ss | extracted | ss | 2528 | 6.75 | 2.67 |
| schematic_ff | schematic | ff | 2529 | 4.16 | 1.64 |
| extracted_ff | extracted | ff | 2530 | 6.10 | 2.41 |

The step stayed at the 2 ps maximum for all but a few points of every run, so the point count is set by the maximum step (2500 for 5 ns). The transient analysis time that ngspice reports in each log lies within 0.03 s of the wall time above, so ngspice spent the time solving. Repeats of one deck spread by up to 24% on this machine, which shares its host with other work.

In the first run at each corner the extracted netlist costs 34 to 47% more per point than the schematic. It has 1178 circuit equations against 1065 (the RC mesh of the straps, the Metal3 stack and the plates adds 113), and although it needs fewer Newton iterations (8096 against 8192 at tt), each factorisation costs more. We take 3.4 ms per point as the planning figure for the extracted core and 2.74 ms as its best case at tt. Per RF finger this is 0.11 to 0.14 ms, in line with the 3.85 ms for 60 fingers of the design review (F3).

### Sanity figures

The small-signal gain comes from the AC sweep. The other figures are taken over the last 24 cycles (4 to 5 ns) of the transient.

| run | gain at 24 GHz (dB) | gain peak (GHz) | output amplitude (V, differential) | P_out (dBm) | I_VDD (mA) | V(d1p) mean (V) |
|---|---|---|---|---|---|---|
| schematic_tt | 5.85 | 23.5 | 0.266 | −4.52 | 5.93 | 0.762 |
| extracted_tt | 6.25 | 29.25 | 0.274 | −4.26 | 5.86 | 0.761 |
| schematic_ss | 2.43 | 24.0 | 0.180 | −7.88 | 4.56 | 0.724 |
| extracted_ss | 2.62 | 29.75 | 0.183 | −7.74 | 4.50 | 0.725 |
| schematic_ff | 8.70 | 23.25 | 0.367 | −1.70 | 7.44 | 0.829 |
| extracted_ff | 9.32 | 28.75 | 0.385 | −1.30 | 7.37 | 0.826 |

- The transducer gain at −10 dBm in the transient (P_out plus 10 dB) is 5.49 dB on the schematic and 5.74 dB extracted at tt, 0.36 and 0.51 dB below the small-signal gain of the AC sweep. The two analyses of one deck agree within a few tenths of a dB, as they must below compression, so neither carries a factor of two or a sign error. The lumped transformers are not matched, so these gains say nothing about the specification.
- The extracted core draws 1.2% less VDD current than the schematic (5.86 against 5.93 mA at tt). An operating point of the extracted core at this bias (`python3 -m aitch_bias.extracted source-drop`, doc/cascode_core.md) puts the common-source sources 1.6 to 2.8 mV above the vss pin, which lowers V_GS by as much.
- V(d1p) sits near VG2 − V_GS2 at every corner.
- The extracted gate capacitance is 22% below the schematic (25.3 against 32.5 fF at gp). The extracted instances carry pre_layout=0, which removes the model's allowance for layout capacitance, and the schematic with pre_layout=0 gives 23.7 fF. The extraction adds back only the gate wiring (1.6 fF at this node), so the allowance is not replaced at the gates. At the drains it is not replaced either: the schematic gives 29.8 fF, the schematic with pre_layout=0 14.7 fF and the extracted netlist 19.1 fF, 36% below the schematic. The extracted core may therefore show more gain and a higher tuned frequency than the silicon will (see the design review, section Findings of the work).

## Command

```
cd /work/main
make study-transient
```

The target builds the cells, extracts both (`signoff extract signoff/driver.toml cascode_core cascode_core_1um`), runs `python3 benches/transient_cost.py --repeats 3`, then `--corner ss` and `--corner ff` on both netlists, and finally doc/studies/transient_cost/gate_capacitance.sh. The script prints, for each run, the time points, the wall time, the cost per point and the sanity figures above. gate_capacitance.sh runs gate_capacitance.sp (an `ac` run at 24 GHz with every port held at its bias) on cells/cascode_core.spice, on a copy of it with pre_layout=0 on every instance that the script writes, and on the extracted netlist, and prints the capacitance at gp and at dp of each.

## Machine

| item | value |
|---|---|
| nproc | 8 (Intel Xeon Processor @ 2.00 GHz, virtual machine, one thread per core) |
| ngspice | ngspice-45, built with KLU, run with its default Sparse 1.3 solver |
| Python | 3.11.7 |
| models | IHP SG13G2 open PDK in /opt/pdk/ihp-sg13g2, PSP 103 through OSDI |

## Power bench budget

The architecture (Run budget) allows 6 minutes on one core for one extracted power run of both blocks. For this core alone that holds:

| cost (ms per point) | time points in 6 minutes | ns at 2 ps maxstep | ns at 40 points per 24 GHz cycle |
|---|---|---|---|
| 2.74 (extracted_tt) | 131k | 263 | 137 |
| 3.4 (extracted_tt_3) | 106k | 212 | 110 |

The full power run costs more than this core alone:

- It holds two blocks, so each block gets at most half, 53k to 66k points, or 106 to 131 ns at 2 ps and 55 to 68 ns at 40 points per cycle.
- Each block adds feedback, the bias network (Mb1 pair, resistors, bypass and coupling capacitors) and the full transformer model with its skin-effect ladder, so the cost per point will rise further.
- The sizing step may change the finger count. The cost grows roughly with the number of RF fingers, and F3 assumed 60 against the 24 here.

The staircase of F3, 216k points per block, does not fit. It must be cut by a factor of 3.3 to 4.1 (216k over 53k to 66k) before the added parts are counted, and the cost must be timed again on the first extracted pa_classa.

## Not run

- The full blocks, pa_driver and pa_classa, which are not drawn yet, with the project's transformer model (models/transformer.spice) in place of the lumped transformers.
- Any run at 40 points per cycle. Those columns scale the 2 ps cost and assume the cost per point does not depend on the step.
- The crossings, Monte Carlo, the kit's other MOS corners (mos_sf, mos_fs) and the RES and CAP corners.
- Other solver settings (KLU) and more than one thread.
- cascode_core_1um, which is extracted by the target but not timed.
