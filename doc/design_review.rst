Design review
=============

The plan of the macro was reviewed before any circuit was drawn. The reviewers worked concrete cases through it by hand and reported only faults that they could show. A second review of the plan added the case S1. The review of the first circuit added W1 to W4. Each finding below names the fix that the design carries and the bench, row or run that covers it. The rows named here are in ``signoff/fanout.toml`` and run at every corner in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A poly resistor carrying a copied current set the X target. With the res corner low and the resistor's temperature coefficient, X fell to about 180 to 220 mV at ff_hot while the mirror's VDSAT rose to about 220 mV, so the mirror sat at the edge of triode and Rout collapsed.
     - high
     - VXT comes from replicas of the mirror device in ``fanout_bias``: a diode at the mirror's W/L divided by 9 and a source follower at mirror density, which gives about twice the mirror overdrive and tracks its VDSAT. The design has no resistor.
     - rows headroom_mirror, headroom_floor, rout and function at every corner
   * - R2
     - A source rail made from a current source and a replica has an impedance of 1/gm of the replica, because every closed booster loop fixes its own input current. Each booster's input gm was halved.
     - medium
     - VS is held by a flipped voltage follower, folded as in S1, whose loop gain lowers the rail impedance far below 1/gm of a booster input.
     - rows rout and pm_rail, loop bench
   * - R3
     - In wake-up all five X nodes start at 0 V and share the spare replica current, so each booster output slewed at about 0.4 uA and the chain took about 1.9 us at ss_cold.
     - medium
     - The follower's shunt supplies every booster's input current, and each booster output slews on its own load current.
     - row wakeup at every corner (worst 0.73 us at ss_cold)
   * - R4
     - At OUT = VDD - 0.3 V on ff_cold a thin-oxide cascode sees about 1.4 V, and its impact-ionisation substrate current caps Rout at about 300 to 500 MOhm, which the booster cannot raise.
     - high
     - The cascode is the thick-oxide nfet_g5v0d10v5 (W=10, L=0.5), chosen from a comparison run at ff_cold that is recorded in ``runs/cascode_choice.md``. The booster still reaches its gate at ss_cold.
     - rows rout (1681 MOhm worst) and headroom_booster at every corner
   * - R5
     - An output left open or shorted to VSS pulls its X to 0 V, and its booster draws its whole tail current from VS. With two such outputs the shared rail collapsed and the working outputs erred by tens of percent.
     - high
     - Each stuck booster's draw is capped by its own tail, and the shunt is sized for five stuck boosters.
     - row stuck_outputs (stuck bench: output 1 open, output 2 shorted, outputs 3 and 4 swept)
   * - R6
     - With EN low the VGN clamp held IN near VSS, so the reference's 10 uA flowed into the clamp, and a bench reference on its own supply could not show it.
     - medium
     - The tie switch opens in power-down and releases IN. The bench reference is a PMOS source on VDD that stays on, and the powered-down current counts the VDD pin plus the IN current.
     - row powerdown_current
   * - R7
     - Wake-up is a serial chain, and until CR conducts nothing discharges VGN, so the outputs overshoot. An ideal reference drove IN unrealistically high, and no bench ran a supply ramp with EN tied high.
     - medium
     - The bench reference has a real compliance. The wake-up bench prints the peak output current and the peak IN voltage.
     - row wakeup, row supply_ramp (ramp bench)
   * - R8
     - The mismatch budget gave all of 0.5 % to the mirror devices, but booster input offsets move X and add 0.15 to 0.35 % to the pair sigma.
     - medium
     - Mirror devices of 192 um2 each and booster inputs of 8 um2, all separate instances.
     - rows mismatch and mismatch_stretch (0.43 % at tt)
   * - R9
     - ``fanout_core`` kept only the booster outputs apart, so the input loop could not be opened.
     - medium
     - DR and TIE are separate ports of ``fanout_core``, and so are RA and RG of the rail follower. The booster compensation puts the booster crossover at three times the input loop's.
     - rows pm_input, pm_booster and pm_rail (loop bench)
   * - S1
     - A plain flipped voltage follower needs the shunt's gate at VDD - VSG, about 1.13 V at ff_hot and 1.98 V, which is above the replica's source, so the replica falls into triode and VS follows VDD.
     - high
     - The follower is folded: the replica's drain goes to a fold node held low by a common-gate NMOS, exactly as in a booster, and the fold's output drives the shunt. The replica's drain stays near 0.4 V at every supply.
     - row headroom_replica at every corner (199 mV worst, at ff_hot) and headroom_shunt

   * - W1
     - Wake-up at ss_cold: the outputs spiked to 65 uA and 57 uA because VGN overshot by about 140 mV before the reference cascode conducted, and VS was driven to -0.31 V at ss_cold and 0.76 V above VDD at ff_hot through the follower's Miller capacitor.
     - high
     - Power-down holds GR at VDD, so the reference cascode conducts at once, and RG at VSS, so the shunt holds VS at VDD. The clamps let go about 50 ns after the tie closes and the VGN clamp is ten times the tie, so IN drains to VSS before VGN is released and VGN rises from 0 V on the reference alone. VS carries 1 pF and the follower's Miller capacitor is 1.15 pF. The worst peak is 17.9 uA, and 18.6 uA at the crossings.
     - rows wakeup, wakeup_peak, wakeup_rail_low, wakeup_rail_high at every corner; ``runs/crossings.md``
   * - W2
     - ``headroom.sp`` read VDSAT through device probes inside ``fanout_array``, which the extracted netlist renames, so the headroom rows stopped running once the array was drawn.
     - medium
     - The array's margins come from testbench replicas of MR, M1, CR and C1 whose terminals copy the real nodes, which keep their names after extraction.
     - rows headroom_mirror, headroom_floor and headroom_reference on the extracted array at every corner
   * - W3
     - The headroom rows left out the booster input, tail and fold devices and the bias generator's diodes.
     - low
     - The headroom bench prints the margin of every device of booster 1, booster R and the bias generator, and their least as ``bias_margin_mv`` (120 mV worst, MXS at ff_cold).
     - row headroom_bias at every corner
   * - W4
     - The cascode comparison quoted figures from a deck that was not kept.
     - low
     - The deck is ``benches/cascode.sp`` and ``make cascode`` reruns it. The record was rewritten from its figures, which changed because the mirror now runs at 10 uA.
     - ``make cascode``, ``runs/cascode_choice.md``

Checked and held in the review: the booster loop polarity, the booster output reaching the cascode gate at ss_cold, the reference cascode at ff_hot, the 0.6 V floor with the raised X, the IN pin range, the overhead current, the powered-down VDD leakage, the loop margins by hand, the array area and the CI time.

Review of the wake-up repair
----------------------------

The repair of W1 changed the power-down cell and the rail follower, so it was reviewed again by a reviewer who had no part in it, working from the specification and a description of the change with its cell netlists. The reviewer simulated concrete cases: EN at reduced levels, slow EN edges, short low and high pulses on EN, short power-down periods, fast supply ramps with EN tied high, a reference that arrives late, and the crossing corners. The findings and what the design does about each are below. The numbers in the failing cases are the reviewer's, from the circuit as it was reviewed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The macro worked only with EN within about 0.3 V of VDD. With EN at 1.62 V at ff_hot the outputs were 9.7 % low, and at ss_cold with EN at 1.5 V the input loop kept 42 degrees of phase margin.
     - medium
     - EN enters two inverters of normal ratio, which give full-rail signals for the tie and the delay stage at any CMOS input level.
     - rows enable_level_function, enable_level_wakeup, enable_level_pm_input (EN from a supply at 0.7 VDD) at every corner
   * - V2
     - A supply ramp of 1 us with EN tied high brought back the overshoot: 68 uA at ss_cold with VDD already at 1.62 V, and 46 uA with a 3 us ramp. The clamps act only on EN, so nothing holds the macro off while VDD rises.
     - medium
     - Not fixed. A power-on hold needs a supply detector that the macro does not have. You must hold EN low until VDD is within its range if the outputs must not overshoot at power-up. The README says so.
     - row supply_ramp (error after a 10 us ramp); the peak during a fast ramp is not a row
   * - V3
     - A low pulse of 2.5 to 5.5 ns on EN drove VS up to 351 mV above VDD at sf, 1.62 V, -40 C, because the PMOS clamps followed EN and the NMOS clamps a slow, partly switched ENB.
     - medium
     - Every clamp follows ENS and ENB, squared from one delay node that rises at once and falls over about 50 ns. A pulse shorter than about 2 ns is ignored, and a longer one gives a complete power-down and a normal wake-up. Left as it is: each power-down entry sends a spike of about 1 ns and up to 72 uA into every output, and after a pulse of 5 ns the outputs settled within 1 % only after 6.6 us at sf, 1.62 V, -40 C.
     - rows glitch_rail_low, glitch_rail_high and glitch_recovery (glitch bench, 5 ns pulse) at every corner
   * - V4
     - With EN high and no reference for 1 ms at ff_hot, G1 to G4 leak up to VDD and X1 to X4 float near 1.5 V. When the reference starts, VGN rises and pumps X1 to X4 to 2.13 V for about 50 ns. A reference that arrives 20 us after EN gives a normal wake-up.
     - low
     - Not fixed. The README asks you to start the reference before EN rises or within 20 us after it.
     - none in CI; the reviewer's run at ff_hot
   * - V5
     - ``runs/crossings.md`` still showed the rail margin and wake-up peak of an earlier state of the circuit.
     - low
     - Regenerated with ``make crossings`` after the last change.
     - ``make crossings``

Checked and held in that review, on the circuit of that time (192 um2 mirror devices, no charge aid): the five corners and eleven crossing corners, EN low for 20 ns to 1 us and high again, high pulses of 30 to 300 ns during power-down, a reference 20 us late, EN ramps of 1 to 100 us at ff_hot, supply ramps of 1 to 100 us settling within 1 %, the rail follower's margin with one output open and one shorted, the powered-down current at ff_hot and the leakage of the VGN clamp. The repairs of V1 and V3 were simulated afterwards at tt, ss_cold, ff_cold and sf at 1.62 V and -40 C, with EN held at 0.7 VDD and with low pulses of 1 to 30 ns, and were not reviewed again.

Review of the signed-off macro
------------------------------

Once both configurations ended in ``SIGNOFF PASS``, the signed-off macro was reviewed again from its netlists, layout script, GDS, model and datasheet, with every bench rerun at the crossing corners, 200 mismatch samples at tt, a slow supply ramp, a late reference and the loops at both ends of the output range. The findings are what the macro would still get wrong in silicon or in a chip although every row passed. T5 and T10 keep one open part each, the record of ``make edges`` on the final power-down cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Length-of-diffusion stress. Every finger of M3 and M4 sat at a diffusion end and none of M1 and M2, which with the drawn SA and SB gave OUT1 and OUT2 +0.84 % and OUT3 and OUT4 -0.68 % at tt. Magic's extraction writes no SA or SB, so no run saw it.
     - high
     - Each mirror column runs S D S D S with VSS on the outer strips, and holds one device's bottom pair and its twin's top pair. Every device has one finger at each position along the diffusion, and its centroid at the array's centre. The layout script writes every finger with its drawn SA and SB into ``build/layout/fanout_array_fingers.spice``.
     - row stress_shift (stress bench, at most 0.05 %) at every corner
   * - T2
     - Each output's sigma against IN was 0.42 to 0.45 % at tt and up to 0.57 % at the cold corners, so its three-sigma error exceeded 1 %, and about 7 % of parts at tt had an output more than 1 % from IN.
     - high
     - Mirror devices of 800 um2 at W/L=2 (W=40, L=20), which lowers both the threshold mismatch and gm/ID. The X target generator was rescaled to keep the 0.6 V floor, and a charge aid keeps the wake-up within 2 us with the larger gate. The choice is in ``runs/accuracy.md``.
     - rows accuracy_out1 to accuracy_out4 (30 samples, three sigma, every corner); ``make mismatch``, ``runs/mismatch.md``
   * - T3
     - A supply ramp with EN tied high gives output peaks of 62.5 uA at ss_cold, because nothing holds the power-down state while VDD is too low to bias the macro.
     - high
     - The reference-absent hold of T8 holds the power-down state while the reference cannot lift IN, which during a ramp lasts until VDD is near 1.1 V to 1.3 V at ss_cold, and the macro then runs its ordinary wake-up. A separate supply-valid detector was built and removed: its 0.3 uA chain left the DC testbenches without a solvable operating point, and its wake-up at the trip peaked higher than the ramp without it (``doc/failures.rst``). The boosters still have no bias when the macro wakes that low, so the mirror drains float; each booster's gate clamp MC (E2) keeps them below VDD.
     - rows ramp_peak and ramp_drain (1 us, 10 us and 100 us ramps) at every corner; ``make edges`` sweeps 1 us to 1 ms
   * - T4
     - Every fall of EN sends a spike of about 1 ns and up to 75 uA into every output, because VGN collapses before the cascode gates are clamped.
     - high
     - On entry the cascode gates are clamped first (ENB, W=2), VGN about 20 ns later (ENV), and the mirror drains after that (XK). fanout_pd's comments were rewritten with the cell.
     - rows glitch_peak and glitch_recovery_time (5 ns and 100 ns pulses) at every corner
   * - T5
     - The transient benches integrate with the trapezoidal rule, which rings, so settling figures taken at the last crossing of a 1 % band depend on the time step.
     - medium
     - Every transient bench (wakeup, glitch, ramp, supply, lateref, refloss) integrates with gear and takes its step as a parameter. ``make edges`` halves it at ss_cold and ff_hot and keeps the result in ``runs/edges.md``. On an intermediate state of the power-down cell two figures moved by 2 % or more, the ramp peak of a 100 us ramp (3.9 %) and refloss's drain figure (9 %), so the ramp step is now capped at twice tstep and refloss runs at 1 ns. On the cell before the last repair the wake-up and lateref times at ff_hot moved by 13 % to 14 % from 2 ns to 1 ns, because a ring's trough grazes the 1 % band, so both benches now run at 1 ns (1 % from 1 ns to 0.5 ns). Open, low: three figures still move by 2 % or more, and ``runs/edges.md`` lists them. wakeup's peak_in_v at ss_cold with EN at 0.7 VDD reads 0.78 V, 0.86 V and 0.97 V at 1 ns, 0.5 ns and 0.25 ns, because its window opens at 1.05 us while IN is still falling from its released level in that slower wake-up, so it samples a slope; no row uses it. The ramp's x_over_vdd_mv on a 1 us ramp moves by 2.3 % to 2.6 % (about 5 mV, at 200 mV below the limit) at ss_cold and ff_hot.
     - ``make edges`` (time-step check)
   * - T6
     - The model's two locked rows could not fail, because the model predicts from the macro's own input current, and its Rout and mismatch were compared with transistors only in records.
     - medium
     - The model bench simulates the macro at 0.6 V, 0.9 V and VDD - 0.3 V, at both ends of the range for Rout, and as 30 copies that draw their own mismatch. A copy of the model without its gain-error term or its Rout term misses the error-gap row. The sigma row's band holds 95 % of the worst of four outputs' ratios.
     - rows model_error_gap (5 ppm), model_rout (15 %) and model_sigma at every corner; tests/test_model.py
   * - T7
     - Dropping MR's deviation or flipping the sign of booster R's offset passed every test of the model.
     - medium
     - Tests with known coefficients for each output's sigma against IN, the covariance of two outputs and booster R's offset. The mismatch model takes each device's threshold mismatch as A_VT over the square root of its area, through its gm/ID, as the kit does.
     - tests/test_model.py
   * - T8
     - With EN high and the reference starting late, the mirror drains float near the cascode gates less a threshold, and the VGN step then lifts them to VDD or past it.
     - medium
     - A reference-absent detector holds the power-down state while no reference flows, with the cascode gates and the mirror drains clamped, and a returning reference runs the ordinary wake-up sequence.
     - rows lateref_drain, lateref_peak and lateref_time at every corner; ``make edges`` sweeps delays of 0 to 1 ms
   * - T9
     - The five X nets differed in junction area (6.4 to 9.9 um2), wiring (18 to 23.5 fF) and vias, while the script's comment said they were alike.
     - low
     - Each device has two drain strips of the same area, two tracks through the whole bus band and the same vias, and VSS lines shield the outer bus lines. XR remains 0.7 fF below the others because both its tracks run in its own column.
     - extracted X capacitances side by side in ``runs/accuracy.md``
   * - T10
     - Integration figures in the README and datasheet came from one-off decks, the datasheet advised trimming the reference, and its three-sigma figures carried no interval.
     - low
     - The trim advice is gone, and every statistical figure carries its 95 % interval. Every integration figure in the README and the datasheet comes from a testbench of the sign-off run or from ``runs/edges.md``, which ``make edges`` writes from its sweeps of the final cell.
     - ``runs/mismatch.md``; ``make edges``
   * - T11
     - The layout script's vertical plan was fixed numbers, ports were bare labels, VSS was a label on the ring, and the cell had no boundary.
     - low
     - The plan is derived from the size variables (a size of W=8, L=16 per finger also passes DRC and LVS), every pin is a Magic port with class and use, VSS is a third-metal strap along the bottom edge, the boundary is fixed and every finger lies at least 5 um from the cell edge.
     - DRC and LVS in ``signoff/fanout_array.toml``; a LEF once the top cell exists

Review of the accuracy change
-----------------------------

The resized macro of the accuracy change was reviewed from its netlists and simulated outside CI at the crossing corners, with 200 mismatch samples at tt, EN pulses of 2 ns to 2 us, supply ramps with EN tied high, a late and a lost reference and a dip of VDD. Accuracy as drawn held. The findings concern the wake-up sequence. S1 to S4, S6 and S7 are fixed by the edge repair of the power-down cell. S5 belongs to the drawing of the remaining cells and stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every EN pulse of 5 ns or more entered the full power-down, and its end cut the charge aid's precharge short, so the outputs ran on the reference alone and settled up to 2.51 us after a 5 ns pulse, with peaks up to 24.5 uA.
     - high
     - EN is filtered on both edges, so a pulse of 5 ns or less leaves the macro as it was at every corner (10 ns passes at ff_cold). The precharge of CA runs until release, which comes 80 ns to 160 ns after the request ends, more than five precharge time constants, so every wake-up starts from a full precharge.
     - rows glitch_peak and glitch_recovery_time at 5 ns and 100 ns; ``make edges`` sweeps 1 ns to 100 ns and pulses during the wake-up
   * - S2
     - A reference starting late left the outputs settling 2.5 to 3.2 us after it, and at ss_cold lifted XR to 2.14 V with VDD at 1.62 V. The aid fired only on the EN edge.
     - high
     - The reference-absent hold of T8 enters the whole power-down state while no reference flows (tie open, clamps on, CA precharged), and its end runs the ordinary wake-up sequence, aid included.
     - rows lateref_drain, lateref_peak and lateref_time at every corner
   * - S3
     - A 30 us supply ramp with EN tied high peaked at 24.8 uA at sf, 1.62 V, -40 C.
     - medium
     - The reference-absent hold, as in T3.
     - row ramp_peak; ``make edges``
   * - S4
     - The wake-up rested on an open-loop share that landed VGN 40 to 150 mV low, and every wake-up from a partial precharge was slower than 2 us.
     - medium
     - Every wake-up now starts from a full precharge (S1, S2). The faster precharge switch and the drain clamp that holds X at VSS until the share is done bring the worst wake-up below the 1.81 us of before (row wakeup). The share itself is unchanged in size.
     - rows wakeup and wakeup_aid_margin at every corner; ``make crossings``
   * - S5
     - The capacitors (CA alone is 64 by 64 um) and the array would put the macro above 20,000 um2 if drawn side by side.
     - medium
     - Open until the top cell is drawn. Every capacitor now lies over the devices of its own cell: CC over each booster, CE and CV over the bias generator, and CA, CW, CZ, CB, CX and CF over the power-down cell's devices. The four leaf cells take 16,931 um2 from their LVS areas (array 7,956, five boosters 1,460, bias generator 1,534, power-down cell 5,982), above the 15,000 um2 aim and within the 20,000 um2 budget before the wiring between the cells.
     - each leaf cell's LVS area (``signoff run`` on its own configuration); the top cell's area, once drawn
   * - S6
     - The review table listed EN low for 20 ns to 1 us among the cases checked and held, which S1 contradicted, and fanout_pd's note on pulses under 50 ns was wrong.
     - low
     - The earlier checks are marked as made on the circuit of their time, and fanout_pd's notes were written anew with the cell.
     - this table
   * - S7
     - A reference stopped for 10 us while running gave peaks of 28.8 uA to 35.3 uA on its return, with the outputs settling 2.1 to 3.0 us after it.
     - high
     - The reference-absent hold acts while running as well: after the timer the macro enters the power-down state, and the returning reference runs the ordinary wake-up sequence.
     - rows refloss_drain, refloss_peak and refloss_time (10 us loss) at every corner; ``make edges`` sweeps losses of 0.5 us to 100 us

Review of the edge repair
-------------------------

The repaired power-down cell and the new testbenches were reviewed by a reviewer who had no part in the change, from the cell netlists and with 24 cases of its own at the five corners: supply ramps that stop at 1.3 V to 1.5 V and then hold or continue, dips of VDD to 1.2 V and 1.45 V for 2 us and 20 us, EN pulses during the wake-up, references lost for 1 us to 5 us, EN falling while the macro was held for a missing reference, slow EN ramps and a reference held at 0.5 uA. No case latched the cell in a state that never wakes or gave a partial wake-up, and no path from VDD to VGN was found. Not run in that review: a reference that returns during a wake-up, a slowly decaying reference, EN rising while VDD rests below the trip, a 100 us EN ramp, and the supply current with EN low in the held states. The figures in the failing cases are the reviewer's, from the cell as it was reviewed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A reference lost for 3 us while running came back before the reference-absent timer had ended, because the sense read the loss only 1.3 to 1.9 us after it. The macro never powered down, VGN had sagged to 0.51 V, and the outputs were within 1 % only 2.44 us after the return at ss_hot (2.05 us at ss_cold).
     - high
     - The sense is less sensitive (MR1 W=3), so it reads a loss 0.4 to 1.5 us after it, and the timer is short (0.15 to 0.5 us). The timer is held reset for about 0.5 us after each release, while VGN still rises, which the long timer had covered. Losses of 1 us to 2.5 us recovered within 1.9 us of the return on the cell of that time (one-off runs); the final cell is covered by the 10 us loss of row refloss_time.
     - row refloss_time (10 us loss); ``make edges`` sweeps losses of 0.5 us to 100 us
   * - E2
     - A supply ramp that stopped at 1.50 V at ss_cold, just above the trip of the supply-valid detector of that time (1.49 V), woke the macro with XR 96 mV above VDD. At that low supply the tie conducts weakly and IN sits up to 0.3 V above VGN for about 1 us. Run again on the cell without that detector (one-off ramp-and-hold runs), every 10 us ramp to 1.1 V to 1.6 V at ss_cold put XR 0.59 V to 0.77 V above VDD, and a ramp to 1.5 V put it 0.30 V to 0.47 V above VDD at tt, ss_hot and ff_cold: the macro wakes before the bias generator works, the drains float, and the rising mirror gates draw charge from them.
     - high
     - Each booster has a gate clamp, an lvt nfet from X to VGC, the mirror gate passed through an lvt switch while RUN is high. No drain rises more than a threshold above the gate, and the clamps carry nothing in power-down. Ramps over 10 us to 1.2 V, 1.35 V, 1.5 V and 1.62 V, then held, kept every drain at least 35 mV below VDD at ss_cold in one-off runs of the final cells.
     - row ramp_drain (1 us, 10 us and 100 us ramps) at every corner; ``make edges`` sweeps 1 us to 1 ms
   * - E3
     - The pull-down that holds IN low while the macro waits for a reference drew 1.2 uA to 6.6 uA, not the 0.1 uA that the cell's notes gave, which left a 10 uA reference only 3.4 uA of margin at ff_cold.
     - low
     - The pull-down now copies the current of a small diode chain, 0.1 uA to 0.8 uA.
     - rows lateref_time and lateref_peak
   * - E4
     - Found by the sweeps of ``make edges`` after that review: a 10 ns EN pulse at ff_cold, which just passes the filter, left the outputs outside 1 % for 4.08 us. The timer was held reset after release for only 0.12 us at ff_cold, VGN landed below MR1's trip after the share, and release and power-down took turns every 0.3 us.
     - high
     - The blank after release is 0.44 us at ff_cold to 1.57 us at ss_hot (MNG1 to MNG4, CW of 16 by 32 um), and the 10 ns pulse recovers in 1.43 us. A lower trip of MR1 was rejected, because it let a 3 us loss go unseen at ss_hot (2.44 us to settle).
     - ``make edges`` sweeps pulses of 1 ns to 100 ns, 7 ns and 15 ns among them, and losses of 2 us

A second reviewer, who had no part in the gate clamps and the longer blank, ran 16 cases of its own on the final cells: second EN pulses around the end of the blank at ss_cold, ff_cold and ff_hot, references lost for 0.3 us to 1.5 us during the blank at ss_cold, ff_cold and ss_hot, supply ramps that stop at 1.3 V and 1.45 V at ss_cold, hold and go on, supply dips from 1.8 V to 1.2 V for 2 us at ss_cold and ff_cold, and the powered-down current and accuracy at ff_hot. Every case but one met its bounds: no drain rose above VDD, no output exceeded 19.33 uA, and no case latched. Not run in that review: ramps that stop at the other corners, dips at ss_hot, ff_hot and tt, double pulses at tt and ss_hot, losses at ff_hot and tt, and losses longer than 1.5 us at ss_hot. Its figures come from its own decks, built from the sign-off testbenches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E5
     - At ss_hot, a reference lost for 1.5 us from 0.3 us after a wake-up was within 1 % only 2.013 us after it returned. The blank after release lasts 1.57 us at ss_hot, so the timer ignores the loss, the macro runs without a reference, VGN sags to about 0.55 V, and the bare reference must lift it again. Shorter losses recovered within 1.96 us.
     - medium
     - Open. A blank that is short at ss_hot and still 0.33 us or more at ff_cold needs a less corner-dependent timing element than two channels in series, or a sense that reads the loss during the blank.
     - none yet

Crossing corners with the leaf cells drawn
------------------------------------------

``make crossings`` was run again once every leaf cell was drawn, with every testbench on the four extracted cells and the edge testbenches (glitch, ramp, lateref and refloss) included for the first time (``runs/crossings.md``). The same misses appear with the three new cells simulated from their schematics, in one-off runs at ff_cold_rc_high and fs_1v98_hot, so they come from the circuit, not from the drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff_cold with the capacitors high (ff_cold_rc_high), the charge aid lands VGN only 14.2 mV below its final value, under the 20 mV of row wakeup_aid_margin, and the outputs peak at 20.87 uA to 20.97 uA in the wake-up, after a 100 ns EN pulse, after a late reference and after a lost one. The aid is a MIM capacitor and the mirror gate it shares with is MOS, so their ratio moves with the capacitor corner.
     - medium
     - Open. One attempt, in one-off runs of the extracted cells: CA at 62 by 62 um gives 19.81 uA and 25.6 mV at ff_cold_rc_high, but lateref_time at ss_cold rises from 1.946 us to 1.987 us (2.029 us at 60 by 60 um), so CA stays at 64 by 64 um. A share that tracks the gate capacitance, or a wake-up that is faster at the slow corners, is needed.
     - ``make crossings``
   * - C2
     - At the fs crossings a 100 us supply ramp with EN tied high lifts a mirror drain above VDD: 111 mV at fs, 1.62 V, -40 C, 54 mV and 59 mV at fs, 105 C (row ramp_drain). The 1 us and 10 us ramps stay below VDD.
     - medium
     - Open. Not analysed yet.
     - ``make crossings``
   * - C3
     - The macro's DC equations also balance with the run logic's gates near their trip points, the VGN clamp half on and every output off. ngspice's source and gmin stepping landed there in the transfer and stuck sweeps at the fast corners with the switches drawn in 4 um fingers, and for one mismatch sample of the match bench at ff_cold. In a transient that balance gives way to the running state, so it concerns the testbenches, not the silicon.
     - low
     - Partly fixed. The switches keep the schematic's finger widths, and the match bench holds the sense node RQ for its first DC point. The transfer and stuck sweeps still pass a few points at ff_cold through source stepping, which lands on the running state there today.
     - rows function and stuck_outputs at every corner; the three-sigma rows
