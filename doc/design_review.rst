Design review
=============

This is the project's own table of the findings F1 to F9 of the design review of the architecture. Each row gives the case that failed, the fix that the architecture took, and the test or run that covers the fix today or the part that will cover it. Cases found after the review are kept in their own table below it.

Today only the cell cascode_core (the differential common-source and cascode pairs, without bias network) is built, with its narrow-finger twin cascode_core_1um, and both go through DRC, LVS, extraction and LEF with ``signoff``. Our own guard ring rule (``make check-guard``), mirror check (``make check-mirror``) and readings of the extracted core (``make check-core``) run on them, each with a planted fault, and a 5 ns, 24 GHz transient of the extracted core has been timed. The lumped transformer model, the sparam bench and ``aitch-bias size`` exist, and the plain stage has been sized on the schematic (the study Stage sizing, attempt 1).

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - F1
     - critical
     - Mb1 wired as a follower from Vcont (at most 2.5 V) into VG2 cannot lift VG2 above about 1.9 V as an lv device, or 1.5 V as an hv device. Gain at the quiescent point, where S21 is judged, needs VG2 of at least 2.2 V.
     - Mb1 injects its current into VG1. VG2 is fed from VDD through a large R2 and tied to VG1 through R3.
     - Not yet covered. The dc bench will hold VG2 to 2.2 V or more in the vg2_quiescent row at every corner, and once at each crossing, when pa_driver and the benches are built.
   * - F2
     - critical
     - The sweep compared each bias pair with its own small-signal gain. Every pair passes that test at low drive, so the lowest bias on the grid wins and S21 is then taken close to cut-off.
     - A single reference G0, the gain at the quiescent bias chosen by sizing, with the gain window around it. The first point of the curve is pinned to the quiescent bias.
     - Not yet covered. The sweep will carry the unit cases (a low-bias pair 3 dB under G0, which must be rejected, and pairs at the window edge), and the benches will run sparam on the fitted network. Case R2 below narrows the window.
   * - F3
     - critical
     - With 60 RF fingers a time point costs about 3.85 ms on one core. A staircase long enough for the bias to settle is about 216,000 points, or 14 to 26 minutes a run, and the power runs of CI would need some 97 minutes on two cores.
     - The first extracted netlist is timed before the power bench is written. The staircase is short and rising with a fast-attack network, CI runs 3 Monte Carlo samples on the power rows and driver_mc runs 40, and a power run is held to 6 minutes and the whole sign-off to 40 minutes on two cores.
     - Started. The first timing, a 5 ns, 24 GHz transient of the extracted cascode_core in the study Transient cost of the extracted cascode core, is the start of its coverage. The timing of the whole ``signoff run`` on two cores, to be written in the datasheet, is not yet covered.
   * - F4
     - critical
     - A filter on Vbias would carry the network current. At a 0.1 V drop its resistor is only about 1.47 kΩ, and a 125 kHz pole then needs 0.87 to 1.07 nF of MIM, three to four times the MIM area allowed on a whole chip.
     - Only nodes that carry no DC current are filtered (Vcont, and VG2 through a large R2). A long, saturated Mb1 rejects ripple on its drain. The compiler fails a block with more than 40,000 µm² of MIM.
     - Not yet covered. pa_driver will bring the compiler's MIM area check, with a case just past 40,000 µm², and the DRC of the bias network. The benches will run psrr at every corner.
   * - F5
     - major
     - The old budget gave one path −26 dB and the Vcont path 6 dB less, but both filters are far above their poles at 1 MHz, so the paths add in phase. The sum is −22.6 dB typical and −20.2 dB with bcs passives.
     - Each path is budgeted at −32 dB at its worst corner, from ``ac`` runs of the network. Case R4 below raises this to −36 dB with bcs passives at 85 °C.
     - Not yet covered. Once the fit has built the network, the benches will run psrr at every corner and crossing, and each path alone against a hand calculation within 1 dB.
   * - F6
     - major
     - Rollett k was taken at the quiescent bias only, although the network raises VG1 under drive (gm from 6.5 to 11.2 mS between 0.8 and 1.3 V at ff, −40 °C). The common-mode check started at equilibrium with no stimulus, so an unstable common-mode loop would have passed.
     - k_min_high, with VG1 and VG2 forced to the top of the curve, and a kick bench that drives both gates with an in-phase 10 ps pulse, judged by a decay ratio.
     - Partly covered. ``aitch-bias size`` judges k and μ from 1 to 50 GHz at tt, ss and ff at the quiescent bias and with VG1 0.5 V and VG2 0.25 V above it (held at VDD), and refuses a stage that falls to 1 or below at either (tests/test_size.py, cases just either side of 1 in both orders of the runs). The sized plain stage keeps k at 7.76 or more at both (the study Stage sizing). Not yet covered: the kick bench, its copy with a negative resistance on the common-mode node (which must fail while the clean bench passes), and k_min_high once the fit gives the top of the curve. Case R5 below adds late windows and a run at the raised bias.
   * - F7
     - major
     - Sizing simulated one merged instance per device (ng equal to W over the finger width), while ``signoff`` simulates extracted RF devices finger by finger. In the RF model 10 µm of per-finger device has 23.4 fF of gate capacitance against 17.1 fF merged, and f_T at 1 µm fingers falls from 55 to 40 GHz.
     - The tool simulates one ng = 1 instance per finger, as the compiler draws it.
     - Partly covered. The compiler writes one ``ng=1``, ``rfmode=1`` instance per finger in the schematic (cells/cascode_core.spice), and LVS compares it with the layout. ``aitch-bias size`` simulates the compiler's own device list in the same way (tests/test_size.py counts the instances). At the sized stage, the study Stage sizing reads the same sizes with merged instances too: S21 at tt falls from 8.33 to −6.60 dB, because a merged ng=24 instance shows 42 Ω of gate resistance against 3.84 Ω for its 24 fingers (doc/studies/stage_sizing/merged_gate.sp), so in this kit a merged search is wrong in both gate capacitance and gate resistance. The sparam comparison of ``signoff sim`` with ``--schematic`` against the extracted netlist at tt within 0.3 dB is not yet covered, since no block with the stage is drawn. The transient cost study already finds the extracted gate capacitance 24% below the schematic's, which that comparison will have to settle.
   * - F8
     - major
     - Doubling the length of Mb1 moves VG1 by only 15 to 34 mV, inside the 50 mV of the bias-curve row. The half-width cascode fault was aimed at S21, which may fail at ss anyway, so neither fault could show a catch.
     - bias_match holds the extracted network to the fit record within 10 mV at tt. The cascode fault is aimed at spec:p1db once a run shows it failing there, and a fault that is not caught is listed as a miss.
     - Not yet covered. The fit will carry the unit cases at 9 and 11 mV in both orders and a garbled record, and pa_driver the ``[[fault]]`` runs of both patches.
   * - F9
     - major
     - The feasibility figure of 5.8 dB at ss was taken at VG2 = 2.5 V with merged devices and the capped Q and k of the transformer model. With F1 and F7 it falls to about 4.2 dB at most, 3.8 dB or more short, and the planned neutralisation of Cgd of the common-source pair acted where the cascode already isolates.
     - The attempts act at the cascode node, in order: the sized stage, a series inductance from the common-source drain to the cascode source, and a shunt resonance at the cascode node. Each is recorded.
     - Attempt 1 is recorded. The plain stage sized by ``aitch-bias size --trials 480 --seed 1`` reaches 8.33, 5.24 and 10.90 dB at tt, ss and ff on the schematic, 2.76 dB short at ss (the study Stage sizing, with ``aitch-bias evaluate`` and a second simulation through ``signoff sim``). Attempts 2 and 3, and every attempt on an extracted netlist, are not yet done.

Cases from a second reading of the plan
---------------------------------------

These five cases were found by reading the plan a second time, before any of the parts they concern existed. We checked each with the shortest deck that shows it, using the kit's models, and every one held. The decks, their commands and what they printed are in the study Review cases: runs and figures. The rules adopted are written into the description of each part in Bench and tool rules.

.. list-table:: Cases from a second reading of the plan
   :header-rows: 1
   :widths: 5 25 30 25 15

   * - Id
     - Case
     - Held, and what showed it
     - Rule adopted
     - State
   * - R1
     - A power run leaves each block 55 to 131 ns of transient even for the core alone (the transient cost study, section Power bench budget), but VG2 settles behind its bypass with τ ≈ 3.2 µs. The bench sees VG2 near its quiescent value and understates the lv drain voltage at the top steps, so it can pass a block that overstresses the lv devices.
     - Held. In ``ngspice -b vg2_settling.sp`` VG2 makes 2.7% of a 60 mV rise in 88 ns and is 58 mV low at 90 ns, and still 56 mV low at 240 ns. The implied offset reads 58 mV on the node started at rest and 0.03 mV on the preset node.
     - Each step starts with VG2 and Vbias at their settled values. The bench fails when the mean current into a bypass capacitor implies an offset above 5 mV.
     - Not built yet. Carried by the power bench.
   * - R2
     - The least-power pair within 1 dB of G0 lies on the window edge, so the curve is 1 dB down from the second step and P1dB collapses. At low drive the edge also lies below the quiescent bias, which Mb1 cannot reach.
     - Held. DC power falls with bias, so the optimum sits on the window edge. In ``ngspice -b sweep_window.sp`` one lv finger meets a 1 dB gm window 89 mV below the quiescent VG1 with 28% less current, and a 0.3 dB window 31 mV below with 10% less.
     - The curve never falls below the quiescent bias. Its gain stays within 0.3 dB of G0 up to the required P1dB, and P1dB is the first downward crossing of the lowest-step gain less 1 dB.
     - Not built yet. Carried by the sweep and the power bench.
   * - R3
     - Rejection is judged at rest only. Under drive Vbias caps VG1 by taking Mb1 out of saturation, and the Mb1 drain path then passes Vbias ripple nearly unattenuated.
     - Held. In ``ngspice -b mb1_drain_path.sp`` the drain path alone rejects 45.7 dB at V_DS = 0.69 V, 39.4 dB at 0.39 V and 14.9 dB at 0.17 V.
     - Mb1 stays saturated over the whole fitted curve, with Vbias at least 0.4 V above the highest VG1. An own row holds rejection to 26 dB with RF drive at P1dB.
     - Not built yet. Carried by the fit and the psrr bench.
   * - R4
     - Three in-phase paths at −32 dB each sum to −22.5 dB, not below −26 dB. rhigh has a negative temperature coefficient, so its filters are worst with bcs passives hot, not cold.
     - Held. ``ngspice -b rhigh_typ.sp`` and ``ngspice -b rhigh_bcs.sp`` give one rhigh (w = 0.5 µm, l = 20 µm) 65.1 kΩ at res_typ 27 °C, 56.9 kΩ at res_bcs −40 °C and 42.7 kΩ at res_bcs 85 °C, or 2.5 dB less rejection hot for a one-pole path. rhigh_bcs.sp also sums three paths to −22.46 dB at −32 dB and −26.46 dB at −36 dB.
     - Each path is budgeted at −36 dB with bcs passives at 85 °C. psrr and psrr_twin run at that crossing and are held to 26 dB.
     - Not built yet. Carried by the psrr and psrr_twin benches and the fit.
   * - R5
     - The kick ratio divides the 4 to 5 ns peak by a first-nanosecond peak that includes the direct response, so a growing common-mode mode can pass. The kick never runs at the raised bias.
     - Held. In ``ngspice -b kick_windows.sp`` a mode starting at 5% and growing with τ = 10 ns reads 0.081 and a steady one 0.049, both under 0.1. Their ratio of the 15 to 20 ns peak to the 5 to 10 ns peak is 2.72 and 1.00, against 0.0067 for a mode decaying with τ = 2 ns.
     - The kick also runs with VG1 and VG2 at the top of the fitted curve. The swing must keep falling, with the 15 to 20 ns peak at most half the 5 to 10 ns peak.
     - Not built yet. Carried by the kick bench.

Findings of the work
--------------------

Faults found while building, kept here with the run that showed them.

.. list-table:: Findings of the work
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - What showed it
     - State
   * - W1
     - The extracted netlist that ``signoff`` simulates gives the common-source gates about a quarter less capacitance than the schematic. Magic writes every device with pre_layout=0, which drops the model's allowance for layout capacitance, and the RC extraction puts back only the gate wiring. The extracted stage may then show more S21 and a higher f_T than the silicon, the opposite of what F7 guards against.
     - doc/studies/transient_cost/gate_capacitance.sh (the transient cost study) gives 32.5 fF at gp on the schematic, 25.3 fF on the extracted netlist and 23.7 fF on the schematic with pre_layout=0. On the first drawing (commit 6afebb7) the same deck found the allowance replaced at the drains (29.8 fF schematic, 29.1 fF extracted). On the mirrored drawing (W2) it does not: 19.1 fF extracted against 29.8 fF, and the small-signal gain of the transient cost bench peaks at 29.25 GHz extracted against 23.5 GHz on the schematic (``make study-transient``). The review of the mirrored drawing found the same on the sized stage (M1).
     - Open. The sparam comparison of F7 must run both ways, and sizing must judge S21 on the schematic with pre_layout=1 as well as on the extracted netlist, taking the lower. The output match must also hold with the lower drain capacitance of the drawn core.
   * - W2
     - The halves of the first drawing of cascode_core were not mirror images. Only dp ran beside the grounded shield strap, the d1p lines were 1.8 µm longer than the d1n lines, and the extraction gave dp 14.52 fF of wiring against 11.61 fF for dn. At 24 GHz unequal halves turn differential drive into common mode and unbalance the transformers.
     - The compiler draws side p and mirrors it about the centre line for every pair and every route, with side p left of the line and side n right of it (doc/cascode_core.md, Layout). This gives up the common centroid of the two sides of each RF pair, which the architecture's Array compiler section asks for, because one row cannot be both mirrored net by net and common-centroid without a crossover. ``make check-mirror`` (aitch_bias/checks/mirror.py) compares every layer and every pair of nets, and ``make check-core`` holds the extracted wiring of dp and dn within 0.5 fF and of d1p and d1n, gp and gn within 0.3 fF.
     - Mended. Every cell passes ``make check-mirror``, and ``python3 -m aitch_bias.extracted wiring`` gives dp = dn = 7.14 fF, d1p = d1n = 10.22 fF, gp = gn = 1.76 fF on cascode_core (doc/cascode_core.md). The planted fault strap_beside_dp (a floating Metal2 strap beside the dp strap only) fails the check in ``signoff run``. The cost of giving up the common centroid is weighed in the review of the mirrored drawing below.
   * - W3
     - The common-source sources of the first drawing sat 12.2 to 12.9 mV above the vss pins at the bias of the transient cost study, about 2 Ω through the contacts, Via1 and the Metal2 source strap, so the extracted core drew 6.0% less current than the schematic and its common-source pair was degenerated.
     - Wide source columns (two contact columns under two Via1 columns), a source strap of three quarters of the strap height, a Metal3 strap stacked over it, and a single vss pin on a Metal3 tab across the centre line. ``make check-core`` holds the largest drop at 4 mV on cascode_core and cascode_core_1um, and the side currents within 0.1% on every cell.
     - Mended on the two cores. ``python3 -m aitch_bias.extracted source-drop`` gives 1.60 to 2.77 mV on cascode_core and 1.02 to 1.74 mV on cascode_core_1um, and the extracted current is 1.5% and 1.0% below the schematic's (doc/cascode_core.md). The planted fault source_strap_narrow (the strap shares swapped) reads 5.67 mV and fails the check. Open on stage_core (M4).
   * - W4
     - The plain stage that ``aitch-bias size`` chose steps the 100 Ω source down to a common-source gate of a few ohms through a narrow input match. Its S21 moves by several dB with the gate capacitance and resistance: the same sizes read with merged instances (27% less gate capacitance at 1 GHz, 42 Ω against 3.84 Ω of gate resistance) lose 15 dB at 24 GHz, and with rfmode=0 (10% less capacitance) the peak moves from 23.25 to 26.5 GHz. The extracted gate of cascode_core shows 22% less capacitance than the schematic (W1), so S21 after extraction may be far from the schematic's.
     - ``aitch-bias evaluate designs/stage.toml --views fingers,plain,merged`` and merged_gate.sp (the study Stage sizing).
     - Open. The sizing does not yet judge S21 over a spread of gate capacitance. The drawn core of the sized stage now runs in ``aitch-bias evaluate`` (view extracted, M1), but the transformers are still matched to the schematic.

Review of the mirrored drawing
------------------------------

Drawing the two sides as mirror images (W2) changed the Array compiler section of the architecture, so the change was reviewed once by a reviewer who had not worked on it, with the architecture, the design review and the compiler's source. The reviewer compiled the core of the sized stage, extracted it and ran it in the sparam bench. The rows below give each finding with the figures of our own committed runs; the reviewer's own decks were not kept. stage_core, the core with the devices of the sized stage, was added to the signed-off cells as a result.

.. list-table:: Findings of the review of the mirrored drawing
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - M1
     - critical
     - The schematic's layout allowance (pre_layout=1) no longer matches the drawn drains, so the sizing tunes the output to a capacitance the layout does not have. On cascode_core dp shows 29.8 fF in the schematic and 19.1 fF extracted (gate_capacitance.sh). On the sized stage, ``aitch-bias evaluate designs/stage.toml --views fingers,prelayout0,extracted`` (after ``make check-core`` has extracted stage_core) gives S21 at 24 GHz of 8.33, 5.24 and 10.90 dB at tt, ss and ff on the schematic and 7.48, 4.28 and 10.09 dB on the extracted stage_core, whose gain peaks at 28.0 GHz instead of 23.25 GHz. Taking the lower of the two (W1) cannot retune a detuned match.
     - Size on the drawn core. The sizing judges its best candidates on their extracted core (``signoff extract`` of stage_core takes about 4 s) or on per-finger wiring read from compiled cores, and keeps the schematic as a second estimate.
     - Open. The extracted view of ``aitch-bias evaluate`` is built; the sizing with the interstage inductor (attempt 2) must use it, and the F7 comparison must run on the stage it chooses.
   * - M2
     - critical
     - The straps and via arrays are drawn to the layout rules, not to the current density limits of the SG13G2 Process Specification, section 2.15 (0.4 mA a Via1 or Via2). At 3 µm fingers each common-source drain column of stage_core has a single Via1 (its cascode node strap is 0.6 µm tall), which at the sized bias carries two fingers' current, about 1.4 mA (the source-drop reading of stage_core gives 33.78 mA for both sides, 24 fingers a side). The cascode columns have two Via1 each, about 0.38 mA a via at the sized bias and 0.6 mA at VG1 = 1.3 V (56.39 mA), by calculation from the same readings.
     - Size every strap, line and via array from its branch current at the top of the bias curve. Drain columns of the common-source row need two Via1 columns or a taller strap.
     - Open. The architecture's current density check is not built; it is to run on stage_core at the top of the bias curve, with a planted single-via case that must fail.
   * - M3
     - major
     - Each side's gate was fed through the Via1 row under a single input line, and the gate rail carried the rest, which doubled the series input resistance at 24 GHz. The input transformer steps the gate down to a few ohms (W4), so this was the largest single loss in the extracted stage.
     - A Metal2 strap over each gate rail, with Via1 along its whole length, joined to the input line (doc/cascode_core.md, Layout).
     - Mended. The extracted stage_core reads 7.48 dB at tt in the run of M1. The gate resistance is not held by a check.
   * - M4
     - major
     - The 4 mV source drop is met only on the small cores. stage_core reads 4.86 mV at the bias of the transient cost study, 6.92 mV at the sized bias and 11.55 mV at VG1 = 1.3 V, with 2.9% less current than the schematic at the sized bias (doc/cascode_core.md, Source drop). The drop lies mostly in each source column (contacts, Via1 and Via2), since it varies by only 1.2 mV along the row.
     - Fewer ohms a column (more Via1 rows, a taller source strap, an upper-metal vss plate with via arrays along the strap). A limit for the sized stage must come from the S21 and P1dB it costs.
     - Open. ``make check-core`` prints the drop of stage_core and does not hold it.
   * - M5
     - major
     - With vss pins at both cell edges the extraction anchored the port at one of them, so the extracted p and n sides saw different source resistance and drew different currents (1.8% on stage_core at 0.9 V), an imbalance that the layout does not have and that neither the mirror check nor the wiring check sees.
     - A single vss pin on a Metal3 tab across the centre line.
     - Mended. The sides of every cell draw the same current to within 0.001%, and ``make check-core`` holds them within 0.1% (side_imbalance_pct).
   * - M6
     - major
     - The path from the common-source drains to the cascode sources adds resistance in series with the interstage inductor (a single Via1 a drain column, and a single Via2 at each end of each cascode node line), which lowers the inductor's effective Q below the 15 that the feasibility figure assumed.
     - Cascode node lines 1 µm wide with two Via2 across at each end (built). The drain column vias follow M2. The connection resistance is counted inside the Q ceiling when Ls is sized.
     - Partly mended. Open for the interstage inductor model and its check.
   * - M7
     - major
     - The architecture asks for the Mb1 pair in ABBA and for equal gp and gn wiring in every differential block. Mb1's gates carry RF from gp and gn through Cc, so an ABBA Mb1 row cannot give them mirror-image wiring, while common centroid gains little there because the two devices share drain and source.
     - Draw Mb1 as mirrored halves with drain and source shared across the centre line, and add its gate and Cc nets to the mirror pairs.
     - Open. The bias network is not drawn yet.
   * - M8
     - major
     - The mirror check compared layers only up to Metal3, so a stub on Metal4 or an inductor turn on one side only would pass. It takes its axis from the PR boundary, so a block with a single-ended part beside the core will fail it.
     - Every other drawn layer is compared by geometry (built, tests/test_mirror.py plants a Metal4 stub). The axis and region of a block must come from its core, and the pairs must grow by s2p and s2n, the feedback nets and the Mb1 nets.
     - Partly mended. The axis and the block pairs are open until the first block is drawn.
   * - M9
     - minor
     - The architecture's Array compiler section and the README still described the RF pairs as ABBA.
     - The README and doc/cascode_core.md describe the mirrored halves. The architecture is not the project's to edit; this table records the change.
     - Mended in the project's documents.

The reviewer found these sound:

- The halves are exact mirror images on every cell, and the resistance from each port to each device terminal is the same on both sides.
- The coupling between dp and dn across the centre line is about 1 fF (``python3 -m aitch_bias.extracted wiring``), against 6.77 fF on the first drawing, which adds little to the differential output capacitance.
- The cost of giving up the common centroid is small. The sides' gate centroids lie 16.32 µm (common source) and 37.06 µm (cascode) apart in stage_core (``aitch-bias build``). The reviewer compared a linear threshold gradient over that distance with the random mismatch that the kit's models give the halves and found the gradient would have to be large to matter; that calculation was not kept, and no run of ours repeats it. No row of the specification is sensitive to a current imbalance of a fraction of a percent.
- The least Rollett k of the extracted stage stays at 2.85 or more at every corner (the run of M1).
- Mirrored halves let the interstage inductors, RF and CF and the transformer ends be placed for each side without crossovers.

