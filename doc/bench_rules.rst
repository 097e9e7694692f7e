Bench and tool rules
====================

The power, psrr, psrr_twin and kick benches and the sweep and fit steps of the tool are not built yet. These notes describe how each will work and give the numbered rules it must obey when it is built. The rules come from the cases of a second reading of the plan (the design review, section Cases from a second reading of the plan). Every figure quoted here names the deck or study that gave it. The decks are those of the study Review cases: runs and figures.

Power bench
-----------

The power bench drives pa_driver and pa_classa, each with the lumped transformers at its ports, with a rising staircase of input power at 24 GHz. It prints p1db_dbm, backoff_saving_pct, pae_peak_pct, lv_vds_peak_v, the twin's figures, bias_error_mv and bias_match_mv. A run must fit in 6 minutes on one core, which leaves each block about a hundred nanoseconds of transient at most (the study Transient cost of the extracted cascode core, section Power bench budget, gives 55 to 131 ns for the core alone).

The bypass capacitors on VG2, Vbias and Vcont hold their nodes with time constants of microseconds, so within the run they barely move. In vg2_settling.sp a VG2 node with its pole at 50 kHz (τ = 3.18 µs) makes 2.7% of its move in 88 ns, is still 58 mV low at 90 ns and 56 mV low at 240 ns. The lv drain voltage follows VG2 almost one for one, so a bench that lets the bias settle by itself understates lv_vds_peak_v at the top steps. We start every step at its settled bias instead.

1. Each step of the staircase is its own transient, started with VG1, VG2, Vbias and Vcont at their settled values for that step. For pa_driver these are the values that the fit recorded in designs/pa_driver.toml. For pa_classa they are the operating point, because no current in its dividers changes with drive. The steps run in parallel in the runner's pool.
2. Over the measurement window of each step (24 RF cycles) the bench forms the implied offset of every bypassed node, the mean net current into its capacitor times the DC resistance that the node sees. The bench fails when any implied offset exceeds 5 mV, and prints the node and its offset. In vg2_settling.sp the offset reads 58 mV on a node left at its quiescent value and 0.03 mV on a preset node.
3. The mean current into a node is formed from the mean currents of the resistors and of Mb1 that meet there, averaged over whole RF cycles, and not from the current of the capacitor itself. The capacitor carries the RF current, which is orders of magnitude larger than the imbalance being looked for.
4. bias_error_mv and bias_match_mv take VG2 and Vbias as the preset value plus its implied offset. The preset alone is copied from the fit record and would make bias_match hold by construction.
5. P1dB is found where the gain first falls through G_ref − 1 dB going up the staircase, G_ref being the gain at the lowest step. It is interpolated linearly in dB between the two steps on either side of the crossing. Gain expansion above G_ref does not move G_ref, and a later crossing is ignored. A staircase without a crossing is a failure with its log, never a P1dB at its last step.

Optimal bias sweep
------------------

``aitch-bias sweep`` runs the sized stage with ideal bias sources over a grid of input power and of (VG1, VG2), and writes the optimal bias curve with its grid and seed. G0 is the small-signal gain at the quiescent bias that sizing chose, and the first point is pinned to that bias.

A least-power search inside a gain window ends on the edge of the window, because DC power falls with bias. With a 1 dB window the curve is then 1 dB down from its second point on, and the P1dB of pa_driver collapses to that step. At low drive the edge also lies below the quiescent bias. In sweep_window.sp one lv finger at tt meets a 1 dB gm window 89 mV below a quiescent VG1 of 1.0 V with 28% less current, and a 0.3 dB window still 31 mV below with 10% less. Mb1 can only raise VG1, and R3 takes VG2 with it, so the network cannot follow such a point.

1. No point of the curve lies below the quiescent bias in VG1 or in VG2, and each point is at or above the one before it in both.
2. For every input power up to the one at which the stage delivers the required P1dB (4 dBm, spec:p1db), the gain lies within 0.3 dB of G0. Past that input the curve keeps its last point.
3. The unit cases of the sweep include a pair inside the window but below the quiescent bias, which must be rejected. The window edge cases of the design review (finding F2) move to 0.29 and 0.31 dB.

Bias network fit
----------------

``aitch-bias fit`` chooses Mb1, the Vbias and Vcont dividers, R1 to R3, the VG1 pull-down and Cc, so that the network follows the optimal curve, and records the network's VG1 and VG2 at each step in the design file.

In the paper ("A K-Band Power Amplifier with Adaptive Bias in 90-nm CMOS", section II) Vbias sets the final gate bias by driving Mb1 into the triode region. There Mb1 passes ripple on Vbias almost straight to VG1. In mb1_drain_path.sp the Mb1 drain path alone rejects 45.7 dB at V_DS = 0.69 V, 39.4 dB at 0.39 V and 14.9 dB at 0.17 V. We keep Mb1 saturated instead.

1. At every step of the curve and at each of the three corners, Vbias is at least 0.4 V above VG1, so Mb1 stays saturated over the whole fitted curve. A trial that breaks this is rejected by the search.
2. Each of the three rejection paths is at most −36 dB with bcs passives at 85 °C (see Supply rejection benches). For a path set by one rhigh pole this takes the nominal pole from 50 kHz to about 24 kHz, a time constant of about 6.7 µs (by calculation from rhigh_bcs.sp). The MIM limit of 40,000 µm² per block stays, so larger rhigh values are preferred to more MIM.
3. Besides VG1 and VG2, the fit records the settled Vbias and Vcont at each step. Each settled value is the one at which the mean current into the node's bypass capacitor is zero, which is the balance that the power bench checks.

Note that Vbias no longer caps VG1 inside the fitted range. It still caps it past the curve, once VG1 comes within about 0.4 V of Vbias, and the overdrive steps of the power bench are where that is seen.

Supply rejection benches
------------------------

psrr (pa_driver) and psrr_twin (pa_classa) run ``ac`` on the VDD source around 1 MHz with no RF, and print vg1_rejection_db. Ripple reaches VG1 through the Vcont path, the VG2 path and the Mb1 drain path. At 1 MHz every filter is far above its pole, so the paths add nearly in phase. Each path is also run alone and checked against a hand calculation within 1 dB.

Three in-phase paths at −32 dB sum to −22.46 dB (rhigh_bcs.sp), which misses the 26 dB row. rhigh has a first-order coefficient of −2300 ppm/K in the kit's resistor model, so with bcs passives it is lowest hot. For w = 0.5 µm and l = 20 µm, rhigh_bcs.sp gives 42.7 kΩ at 85 °C against 56.9 kΩ at −40 °C, which costs a one-pole path 2.5 dB of rejection. The ff corner, cold, is therefore not the worst case of the filters.

1. Each path is budgeted at −36 dB at its worst case, so the in-phase sum is −26.46 dB (rhigh_bcs.sp). This leaves only 0.46 dB on the row, and the fit should aim below −36 dB where area allows.
2. The worst case of a filter follows the temperature coefficient of its resistor. For rhigh it is bcs RES and CAP at 85 °C, and the path budgets and hand checks are taken there. rppd moves the other way but by only 0.16 dB over the range (by calculation from the rppd resistances that rhigh_bcs.sp prints), so bcs at 85 °C binds the budget.
3. psrr and psrr_twin run at the crossing of bcs passives at 85 °C, with ss and with ff transistors, and are held there to 26 dB. This crossing is run with the crossings study, and a block that fails there is mended and the case kept as a row, or listed.
4. psrr adds a driven figure, vg1_rejection_drive_db, the rejection at 1 MHz at tt with the RF input at the input power of P1dB. Its own row holds it to 26 dB.
5. ``ac`` cannot carry the RF drive, and a transient over one period at 1 MHz is about 24,000 RF cycles, far past the budget of a run. The driven figure is built from two parts. The first is the ``ac`` transfer at rest from VDD to each bypassed node (Vcont, VG2, Vbias), which the drive does not change because these filters are linear and carry no RF. The second is the sensitivity of mean VG1 to each of these nodes under drive, from a pair of short transients at P1dB with the node preset a step δ above and below its settled value (rules 1 to 3 of the power bench). The figure is the magnitude of the complex sum at 1 MHz.
6. The method of rule 5 is first run at rest, without RF, where it must agree with vg1_rejection_db within 1 dB. Halving δ must change the driven figure by less than 0.5 dB.

Common-mode kick bench
----------------------

The kick bench puts a 1 mV, 10 ps pulse into both gates in phase, with no RF, and follows the common-mode swing at the cascode node (d1p, d1n). It runs on pa_driver and pa_classa and prints cm_decay_ratio and twin_cm_decay_ratio, the peak swing 4 to 5 ns after the kick over the peak in its first nanosecond, which the own rows hold at 0.1 or less.

The first-nanosecond peak includes the direct response to the kick, which can be many times larger than a common-mode mode that starts with it. In kick_windows.sp a mode that starts at 5% of that peak and grows with τ = 10 ns reads 0.081, and a mode that holds its amplitude reads 0.049, so both pass. The bench also runs only at the quiescent bias, while the network raises VG1 and VG2 under drive.

1. The run extends to 20 ns, and the bench prints cm_late_ratio (twin_cm_late_ratio for pa_classa), the peak swing from 15 to 20 ns over the peak from 5 to 10 ns. Its own row holds it at 0.5 or less, so a mode must lose at least half its swing in 10 ns, a decay time constant of at most 14 ns. In kick_windows.sp the growing mode reads 2.72, the steady one 1.00, and a mode decaying with τ = 2 ns 0.0067.
2. The late ratio is taken as met when the 15 to 20 ns peak is below 0.1% of the first-nanosecond peak, so that numerical noise on a response that has died away cannot fail the row. The deck sets vntol at least ten times below that floor.
3. For pa_driver the bench runs a second time with VG1 and VG2 at the top of the fitted curve, and prints cm_decay_ratio_high and cm_late_ratio_high, held to the same limits. The raised point is reached through the network's own inputs, by raising Vcont in the bench until VG1 is at the top of the curve, with VG2 following through R3 as it does under drive. Ideal sources on VG1 or VG2 must not be used, because they would short the common-mode loop through the bias network, which is the loop under test.
4. Besides the copy with a negative resistance on the common-mode node, a second copy carries a weaker negative resistance, set so that its mode grows slowly enough to pass the 0.1 ratio. It must fail the late ratio. Both copies run at the quiescent and at the raised bias, and the clean bench must pass at both.
5. A 20 ns run is four times the span of the first timing of the extracted core. The study Transient cost of the extracted cascode core measured 2.74 to 3.4 ms per point on the extracted core at tt at a 2 ps maximum step, so 20 ns (10,000 points) costs 27 to 34 s for the core alone (by calculation), at or over the 30 s budget of a kick run before the rest of the block is counted. The bench is timed on the first extracted block. If it is over budget the maximum step is raised, since the pulse edges still force fine steps at the kick, and the windows are not shortened.

Own rows added
--------------

The rules above add these rows of the project's own to signoff/blocks.toml, beside the rows that the architecture already lists.

.. list-table::
   :header-rows: 1
   :widths: 22 32 14 32

   * - Row
     - Figure
     - Block
     - Rule
   * - vg1_rejection_drive
     - psrr.vg1_rejection_drive_db
     - pa_driver
     - Supply rejection benches, rule 4
   * - cm_late
     - kick.cm_late_ratio
     - pa_driver
     - Common-mode kick bench, rule 1
   * - twin_cm_late
     - kick.twin_cm_late_ratio
     - pa_classa
     - Common-mode kick bench, rule 1
   * - cm_kick_high
     - kick.cm_decay_ratio_high
     - pa_driver
     - Common-mode kick bench, rule 3
   * - cm_late_high
     - kick.cm_late_ratio_high
     - pa_driver
     - Common-mode kick bench, rule 3
