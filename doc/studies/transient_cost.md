# Transient cost of the extracted cascode core

The cell cascode_core is the RF core that both blocks share, without feedback or bias network. Each side has a common-source device of 4 sg13_lv_nmos fingers (4 µm, L = 0.13 µm) under a cascode of 8 sg13_hv_nmos fingers (4 µm, L = 0.45 µm), every finger its own rfmode=1 instance, and each pair has a dummy finger at either end. We timed a 24 GHz transient of its extracted netlist, with RC parasitics, before the power bench is written, because the architecture (Run budget) asks that the staircase be cut to fit the measured cost.

## Bench

The testbench benches/transient_cost.sp places the core between two lumped transformers made of plain coupled inductors. The same deck runs on the schematic and on the extracted netlist, which is given as the second file on the ngspice command line.

- The source is 100 Ω differential at 24 GHz with −10 dBm available.
- The input transformer has a 0.75 nH primary and a 3 nH centre-tapped secondary to gp and gn, with the centre tap at VG1 = 0.9 V.
- The output transformer has a 3 nH centre-tapped primary across dp and dn, with the centre tap at VDD = 2.5 V, and a 0.75 nH secondary into 100 Ω.
- Both transformers have k = 0.7 end to end, 0.5 between the halves of a centre-tapped winding, and the series resistance of Q = 15 at 24 GHz in every winding.
- VG2 = 2.3 V comes from an ideal source.

The tuned windings are 3 nH rather than a few hundred pH, because this core is small. At the quiescent point it presents 32.5 fF at gp in the schematic, 24.7 fF extracted, and 29.8 and 29.1 fF at dp (the deck gate_capacitance.sp, see below), and 3 nH end to end resonates 15 fF differential at 24 GHz. The small-signal gain of the bench peaks at 23.5 GHz on both netlists (pilot/tuning_*.log).

The run is `tran 1p 5n 0 2p` with `set num_threads=1`. The time points are ngspice's accepted time points. The wall time is the difference of ngspice's elapsed clock, printed by `rusage` just before and just after the transient, so it leaves out netlist loading and includes the initial operating point. The corners swap the MOS library (mos_tt, mos_ss, mos_ff) and set the temperature of the binding corner (27, 85 and −40 °C). The bench holds no kit resistor or capacitor, so the RES and CAP corners do not apply.

Every run has its own folder under build/studies/transient_cost/, named below, holding the deck as run, the kit's .spiceinit and ngspice.log.

## Results

| run | netlist | corner | time points | wall time (s) | ms per point |
|---|---|---|---|---|---|
| extracted_tt | extracted | tt | 2529 | 3.39 | 1.34 |
| schematic_tt | schematic | tt | 2528 | 4.80 | 1.90 |
| extracted_ss | extracted | ss | 2528 | 3.77 | 1.49 |
| extracted_ff | extracted | ff | 2531 | 3.46 | 1.37 |

The step stayed at the 2 ps maxstep for all but about 30 points of every run, so the point count is set by the maxstep (2500 for 5 ns). The CPU time that ngspice reports for the transient is within 0.5% of the wall time in every run, so ngspice never waited. The cost still moves by nearly a factor of two between identical runs on this machine, which shares its host with other work. Three more runs of each tt deck, made on the previous drawing of the core (its vss pin on the ring and no shield strap, otherwise the same devices), show the spread:

| run | ms per point, schematic | ms per point, extracted |
|---|---|---|
| repeats/*_tt_1 | 2.34 | 2.82 |
| repeats/*_tt_2 | 2.10 | 1.74 |
| repeats/*_tt_3 | 2.34 | 1.47 |

The extracted netlist is no dearer than the schematic here. It adds 124 equations to 1065 (the RC mesh is small next to the internal nodes of 24 NQS RF devices) and needs slightly fewer Newton iterations per point. We take 2.8 ms per point as the planning figure for the extracted core and 1.3 ms as its best case. Per RF finger this is 0.06 to 0.12 ms, in line with the 3.85 ms for 60 fingers of the design review (F3).

### Sanity figures

Each figure is taken over the last 24 cycles (4 to 5 ns).

| run | output amplitude (V, differential) | P_out (dBm) | I_VDD (mA) | V(d1p) mean (V) |
|---|---|---|---|---|
| schematic_tt | 0.266 | −4.51 | 5.93 | 0.762 |
| extracted_tt | 0.271 | −4.35 | 5.59 | 0.765 |
| extracted_ss | 0.180 | −7.92 | 4.34 | 0.727 |
| extracted_ff | 0.383 | −1.34 | 6.94 | 0.832 |

- The transducer gain at −10 dBm is 5.5 dB (schematic) and 5.6 dB (extracted) at tt. The small-signal gain at 24 GHz was 5.8 dB (schematic) and 5.7 dB (extracted) in the pilot runs on the previous drawing (pilot/tuning_*.log), so the drive compresses the core by a few tenths of a dB. The lumped transformers are not matched, so these gains say nothing about the specification.
- The extracted core draws 6% less VDD current than the schematic (5.59 against 5.93 mA at tt). In an operating point of the extracted bench (opcheck/op.sp, `op` in place of the transient) the common-source sources sit 12 to 13 mV above the vss pins, through the contacts, Via1 and the Metal2 source strap out to the cell edges, and this lowers V_GS by as much. On the previous drawing, with the vss pin on the thin ring, the drop was 15 to 23 mV and the current 10% low.
- V(d1p) sits near VG2 − V_GS2 at every corner.
- The extracted gate capacitance is 24% below the schematic (24.7 against 32.5 fF at gp). The extracted instances carry pre_layout=0, which removes the model's allowance for layout capacitance, and the schematic with pre_layout=0 gives 23.7 fF. The extraction adds back only the gate wiring (about 2 fF), so the allowance is not replaced at the gates. At the drains it is, since the schematic gives 29.8 fF, the schematic with pre_layout=0 14.7 fF and the extracted netlist 29.1 fF. This does not change the cost, but the extracted core may show more gain than the silicon will (see the design review, section Findings of the work).

## Command

The extracted netlist was rebuilt before the runs, and came out identical to the one already in build/.

```
cd /work/main
python3 -m aitch_bias.cli build designs/cascode_core.toml --out build
signoff extract signoff/driver.toml cascode_core
python3 benches/transient_cost.py
python3 benches/transient_cost.py --corner ss extracted
python3 benches/transient_cost.py --corner ff extracted
```

The script prints `netlist corner, time points, wall s, ms per point` for each run. The repeats were run outside the script, with `ngspice -b transient_cost.sp NETLIST` in copies of the tt run folders (build/studies/transient_cost/repeats/), with PDK_ROOT=/opt/pdk, PDK=ihp-sg13g2 and OMP_NUM_THREADS=1, as the script sets them. The pilot decks and logs are in build/studies/transient_cost/pilot/ and are not committed. The capacitances come from doc/studies/gate_capacitance.sp, an `ac` run at 24 GHz with every port held at its bias, run as `ngspice -b gate_capacitance.sp NETLIST` in build/studies/gate_capacitance/ on cells/cascode_core.spice, on the extracted netlist, and on a copy of the schematic with pre_layout=0 on every instance.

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
| 1.34 (extracted_tt) | 269k | 537 | 280 |
| 2.8 (repeats/extracted_tt_1) | 127k | 255 | 133 |

The full power run costs more than this core alone:

- It holds two blocks, so each block gets at most half, 64k to 134k points, or 127 to 268 ns at 2 ps and 66 to 140 ns at 40 points per cycle.
- Each block adds feedback, the bias network (Mb1 pair, resistors, bypass and coupling capacitors) and the full transformer model with its skin-effect ladder, so the cost per point will rise further.
- The sizing step may change the finger count. The cost grows roughly with the number of RF fingers, and F3 assumed 60 against the 24 here.

The staircase of F3, 216k points per block, does not fit. It must be cut by a factor of about 2 to 3.5 before the added parts are counted, and the cost must be timed again on the first extracted pa_classa.

## Not run

- The schematic at ss and ff, and repeats at ss and ff.
- The full blocks, pa_driver and pa_classa, which are not drawn yet, and the project's transformer model, which is not generated yet.
- Any run at 40 points per cycle. Those columns scale the 2 ps cost and assume the cost per point does not depend on the step.
- The crossings, Monte Carlo, the kit's other MOS corners (mos_sf, mos_fs) and the RES and CAP corners.
- Other solver settings (KLU) and more than one thread.
