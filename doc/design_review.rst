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
     - Power-down holds GR at VDD, so the reference cascode conducts at once, and RG at VSS, so the shunt holds VS at VDD. ENB falls over about 50 ns and the VGN clamp is ten times the tie, so IN drains to VSS before VGN is released and VGN rises from 0 V on the reference alone. VS carries 1 pF and the follower's Miller capacitor is 1.15 pF. The worst peak is 17.9 uA, and 18.6 uA at the crossings.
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
