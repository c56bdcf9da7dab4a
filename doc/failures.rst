Design failures
===============

Each note gives what failed, its cause and the fix that the design now carries.

Latched operating point with a thin-oxide shunt
-----------------------------------------------

The first operating point at every corner had VGN at VDD, the bias currents near ten times their design value, every booster output near 0.3 V and every cascode off, so no output carried current. The shunt of the rail follower was a pfet_01v8, whose long-channel threshold is near 1 V. It could not supply the booster inputs, VS sagged, the boosters lost their pull-up and the reference cascode turned off. The reference current then charged VGN towards VDD, which raised the bias currents further and held the state. The shunt is now a pfet_01v8_lvt (W=8, L=1). The transfer bench at every corner and the supply ramp with EN tied high (row supply_ramp) show the intended state.

Systematic X offset from binned devices
---------------------------------------

X sat about 30 mV above VXT at tt. The follower's replica had been drawn as single wide devices (W=8 against W=4 in the boosters), which fall in other model bins, so its tail and load currents did not scale with width and the replica carried more current than a booster input. Every ratio is now made of separate instances of one unit device, and X sits within 2 mV of VXT.

Rail follower phase margin
--------------------------

The rail follower had 47 degrees of phase margin at tt with its 1.15 pF compensation capacitor from RA to VDD. Its crossover, 5.7 MHz, sat on the booster loops' crossover, where the boosters stop holding their input currents and the impedance at VS changes. A larger capacitor to VDD gave only 51 degrees. The capacitor is now a 0.5 pF Miller capacitor from RA to VS, which splits the two rail poles and gives 85 degrees or more at every corner. The booster compensation was cut from 0.29 pF to 0.16 pF at the same time, so the booster crossover sits three times above the input loop's.

Wake-up overshoot and a floating source rail
--------------------------------------------

The first circuit woke up with every output peaking at 65 uA at ss_cold, six times its final current, and with VS driven to -0.31 V at ss_cold and 0.76 V above VDD at ff_hot. In power-down every cascode gate and RG were clamped so that CR, C1 to C4 and the shunt were off, and VS floated. After the enable edge nothing sank the reference until CR conducted, which needed the bias generator, the rail follower and booster R first, so the reference charged VGN about 140 mV past its final value. The follower then pulled RG down by almost a volt before the shunt conducted, and the Miller capacitor dragged the floating VS below VSS.

Power-down now holds GR at VDD, so CR conducts from the first instant and the input closes as a cascoded diode, and holds RG at VSS, so the shunt keeps VS at VDD. The follower's later swing of RG is taken by a 1 pF capacitor on VS. The worst peak is now 17.9 uA and VS stays between 0.78 V and VDD + 24 mV at the five corners (rows wakeup_peak, wakeup_rail_low and wakeup_rail_high).

Mirror drains pumped above VDD at the enable edge
--------------------------------------------------

The first repair also held G1 to G4 at VDD in power-down, so that every branch would start as a diode. The outputs then peaked at only 10.5 uA, but X1 reached 2.1 V at ss_cold and 3.4 V at ff_hot, and XR reached 2.6 V at ff_hot, for up to 100 ns. With a cascode gate held high, the mirror drain floats near G - VT. When the tie closes, the 1 pF that IN holds at VDD lifts VGN by about 0.5 V in a few nanoseconds, and the channel that forms under the 192 um2 gate draws part of its charge from the floating drain, which rises until the mirror conducts. A separate deck with one mirror device and 20 fF on its drain showed the same pump.

G1 to G4 are clamped to VSS again, so X1 to X4 start at 0 V. The clamps now follow a delayed copy of EN, which lets them go about 50 ns after the tie closes, and the VGN clamp is ten times stronger than the tie. The clamp therefore outlasts the tie closing, the charge on IN goes to VSS, and VGN rises from 0 V at the reference's own rate. No mirror drain rises above its power-down level, and XR stays below VDD - 0.23 V at every corner.

Rail follower margin with a decoupled rail
-------------------------------------------

A 2 pF capacitor from VS to VSS, added to hold VS at the enable edge, cut the rail follower's phase margin from 85 degrees to 34 degrees at ff_hot, because it lowers the follower's output pole towards its crossover. The capacitor on VS is now 1 pF and the Miller capacitor from RA to VS is 1.15 pF instead of 0.5 pF, which gives 68 degrees or more at the five corners (row pm_rail).

Enable input threshold near VDD
-------------------------------

The slow enable stage first drove the clamps straight from EN through one inverter whose NMOS was long and narrow, so its threshold sat close to VDD. With EN held at 1.62 V at ff_hot (0.82 VDD), ENB sat at 0.38 V, the VGN clamp conducted and took the reference current, and the outputs were 9.7 % low. At ss_cold with EN at 1.5 V the tie conducted through its NMOS alone and the input loop kept only 42 degrees of phase margin. EN now enters two inverters of normal ratio (ENF, ENI), which give full-rail signals for any CMOS input level, and the slow stage follows ENI. Rows enable_level_function, enable_level_wakeup and enable_level_pm_input drive EN from a supply at 0.7 VDD at every corner.

Short low pulses on EN
----------------------

With the clamps on ENB and the PMOS clamps on EN itself, a low pulse of 2.5 to 5.5 ns on EN drove VS up to 351 mV above VDD at sf, 1.62 V, -40 C. The pulse switched the PMOS clamps fully but lifted ENB only partly, and ENB then held the NMOS clamps half on for about 100 ns while the rail follower ran with its fold cut. Every clamp now follows one delayed signal. ENR rises at once and falls over about 50 ns, and two inverters square it into ENS and ENB, so each clamp is either fully on or fully off, and a pulse that reaches the clamps gives a complete power-down followed by a normal wake-up. The first version of this delay was slow in both directions and, with L=1 inverters, passed pulses of 20 to 100 ns only partly, which left the bias half reset and gave 70 uA peaks. Making ENR rise fast removed that. The inverters that are off in power-down have L=1, because six minimum-length inverters leaked 214 nA at ff_hot.

Model output resistance at the bottom of the range
--------------------------------------------------

The first fit of the behavioural model took the booster's gain at one output level, the cascode gate voltage for 10 uA with the output at 0.9 V. Its output resistance at 0.6 V was then 57 % above the rout bench at ss_hot (2569 MOhm against 1639 MOhm), and up to 19 % above it at the other corners. At 0.6 V the cascode has little drain-source voltage, so the booster must drive its gate higher, where the booster's PMOS load nears the supply and its gain falls from about 110 to 80 at ss_hot. The booster bench now measures the gain at output levels from 200 mV below to 500 mV above that gate voltage (held 0.2 V below VDD), and the model takes the gain at the gate voltage that each output needs at each output voltage. The model now lies within 10 % of the rout bench at 0.6 V and at VDD - 0.3 V at the five corners.

X target too high for the longer mirror
---------------------------------------

The mirror devices went from W=24, L=8 to W=40, L=20 for accuracy, and the X target generator was first scaled with them, keeping its diode at the mirror's W/L divided by 9. VDSAT of the mirror rose from 190 mV to 228 mV at ss_hot, and the generator, which gives about twice the mirror's overdrive, put X at 486 mV there. The cascode then had no room left at the 0.6 V floor (floor margin -1 mV at ss_hot, 27 mV at ff_hot). The diode MXD is now W=1.2, L=20, the mirror's W/L divided by 33, which puts X near 1.6 times VDSAT: the mirror margin is 103 mV or more and the floor margin 126 mV or more at the five corners on the schematic (rows headroom_mirror and headroom_floor). MXD is narrow, where the threshold depends on width, so its ratio was set by simulation rather than from the square law.

Mirror drains pumped by the larger gate
---------------------------------------

With 800 um2 of gate on each mirror device, X1 to X4 rose to 3.3 V at ss_hot during an ordinary wake-up, for about 300 ns, and VBP rose 0.17 V above VDD. In power-down the cascode gates are clamped low, so the mirror drains float. As VGN passes the threshold, the channel that forms under each mirror gate draws part of its charge from the floating drain, and with 0.4 of about 0.3 pC landing on some 40 fF the drain rises by volts before the mirror conducts enough to pull it back. The same effect on the smaller array moved X by 0.3 V only. Each booster now carries a drain clamp MK, a PMOS from X to VSS with its gate on VGN, which holds X below VGN plus a threshold while the gate rises and is off by about 0.4 V once the macro runs. MB, the bias generator's mirror unit on VGN, is now L=10 at the mirror's density, which cut the lift on VBP to a few tens of millivolts.

Reference drawn by the reference booster's clamp
------------------------------------------------

The drain clamp first sat on booster R as well. In power-down GR is held at VDD, so CR joins XR to IN, and with VGN at 0 V the clamp conducted and drew the reference: the powered-down current was 2.9 uA at ff_hot against a limit of 200 nA. Booster R keeps its clamp, so that the five X nets carry the same devices, but its gate is tied to VDD in ``fanout_core``, which holds it off. XR needs no clamp, because CR keeps it at or below IN.

Wake-up slowed by the mirror gate
---------------------------------

With five 800 um2 mirror devices VGN carries about 24 pF, and the reference alone took 2.1 us to 2.5 us to bring every output within 1 %, against the limit of 2 us. A charge aid in ``fanout_pd`` now precharges an 8.2 pF MIM capacitor to VDD in power-down and shares it with VGN when the clamps let go, which puts VGN 30 mV to 160 mV below its final value within nanoseconds. The reference then charges the rest. The capacitor stays on VGN while the macro runs, and its two series switches on each side open on different edges, so VDD never reaches VGN.

The first aid used thin-oxide NMOS switches of W=2. With VGN near 0.77 V at ss_cold their gate drive was under 0.1 V above threshold, so the capacitor gave up its charge over microseconds. It kept pushing VGN up after the input loop had settled, the outputs sat 2 % high 3 us after the edge, and the wake-up took 3.5 us. The switches are now low-threshold devices of W=4, which share within nanoseconds.

A shared charge lands in proportion to VDD and to the MIM capacitance, while the final VGN depends on neither. At 9.8 pF the aid lifted VGN 4 mV past its final value at ss, 1.98 V, -40 C and 22 mV past it at ff, 1.98 V, -40 C with the capacitors high, where the outputs peaked at 21.7 uA. A MOS gate of the mirror's own kind precharged to VDD was tried in its place, and its landing moved by 76 mV between 1.62 V and 1.98 V at ff and 105 C and by 170 mV between W=60 and W=100. The MIM capacitor is now 8.2 pF, which leaves at least 30 mV of margin at every locked and crossing corner on the schematic (row wakeup_aid_margin, 20 mV). The price is a slower finish at the hot corners, where the reference must charge the last 100 mV or more through the input loop's time constant, so the wake-up takes up to 1.75 us at ff_hot against the design aim of 1.5 us.

Length-of-diffusion spread in the first drawn array
---------------------------------------------------

In the first drawn array the channels ran along the columns and every finger of M3 and M4 lay at a diffusion end, 0.29 um from it, while M1 and M2 lay inside. With the drawn SA and SB the kit's nfet_01v8 put OUT1 and OUT2 0.84 % high and OUT3 and OUT4 0.68 % low at tt, a spread of 1.5 % between outputs. The centroids coincided, so the array passed its own ratio row, and Magic's extraction writes no SA or SB, so no extracted run could see the stress. Each column now runs S D S D S with VSS on the outer strips and holds one device's bottom pair and its twin's top pair, so every device has one finger at each position along the diffusion. The layout script writes every finger with its drawn SA and SB, and the stress bench compares the array with and without them: the shift is below 1e-7 % at the five corners, where a copy of the finger list with M3 and M4 moved to the diffusion ends gives 0.27 % at tt (row stress_shift).

Overshoot during a slow supply ramp with EN tied high
-----------------------------------------------------

With EN tied high, a 100 us supply ramp sent 21.5 uA into every output at ss_cold, and a 30 us ramp 19.3 uA (ramp bench with gear integration, on the circuit before this repair). The peak came near VDD = 1.2 V. Below that level the rail follower cannot make VS, booster R pulls GR low and the reference cascode is off, so the reference charges VGN above its final value with nothing to sink it. When VDD is high enough for the boosters, they lift every cascode gate at once onto that gate voltage. The repaired cell holds the power-down state while no reference flows into IN. During a ramp the reference source on the same rail cannot lift IN against the pull-down until VDD is near 1.1 V at ss_cold, so the macro stays held through the range where it cannot bias itself and then runs its ordinary wake-up. With the final cell a 100 us ramp peaks at 10.1 uA at most, and a 1 us ramp at 19.3 uA (ff_cold), where the macro wakes as from an EN edge (row ramp_peak).

A supply-valid detector was built first, a pfet_01v8_lvt diode over an nfet_01v8 diode mirrored into a sense against an lvt load, with about 120 mV of hysteresis, and it tripped at 1.53 V at ss_cold and 0.80 V at ff_hot. It failed in two ways. Its wake-up at the trip started from the charge aid at a low supply and peaked at 19.3 uA at ff_cold, more than the ramp without it. And its chain, at 0.3 uA, is starved by the simulator's gmin and source stepping, so every DC testbench lost its direct operating point: the solver fell back on a transient operating point that stopped short of the wake-up, or converged on a state with every output off (100 % error in the transfer bench at ff_cold). The detector was removed, and its diode chain is kept only as the bias of the IN pull-down. A minimum power-down time, built as a loop through RUN, had the same fault: it gave the DC solver a metastable state with RUN at mid-rail. The precharge of CA now runs until release instead, so the release delay (80 ns to 160 ns) sets the shortest precharge.

Spike into every output at the power-down edge
----------------------------------------------

Every fall of EN put a spike of about 1 ns and 43 uA to 75 uA into every output. The VGN clamp (W=40) emptied the 24 pF mirror gate in about 5 ns while the cascode gate clamps (W=1) still left G1 to G4 high, so the channel charge of the mirror devices was drawn through the cascodes from the outputs. The clamps now act in order on entry. ENB clamps G1 to G4 with W=2 devices within 2 ns, ENV, which rises over about 20 ns behind ENB, clamps VGN, and XK clamps the mirror drains after ENV. Row glitch_peak judges a 100 ns pulse, which powers the macro down, at every corner.

Short EN pulses and a partial precharge
---------------------------------------

The delayed enable rose at once and fell slowly, so every EN pulse of 5 ns or more entered the full power-down, and the end of the pulse cut the charge aid's precharge short. CA then reached only part of VDD, the share landed VGN far below its final value, and the outputs took up to 2.5 us to recover. EN now passes a filter that is slow on both edges (MPF, MNF and CF), so a pulse shorter than about 20 ns leaves the macro as it was. The precharge of the charge aid now runs until release, on ENSE, an early copy of ENS from a high-threshold inverter on ENR, so it lasts at least the release delay of 80 ns to 160 ns. The precharge switches were too weak for that time at ss_cold: a pfet_01v8 of W=4 with its threshold near 1.1 V at -40 C brought CA only to 1.32 V of 1.62 V in 150 ns. MAP2 is now a pfet_01v8_lvt of W=8. MAP1 stays a standard-threshold device, because an lvt MAP1 leaked into VGN through the aid's closed switches and raised every output by 0.47 % at ff_hot.

Late and lost reference
-----------------------

With EN high and no reference, VBP floated, the booster loads pulled the cascode gates towards VDD and the mirror drains floated near the gate voltage less a threshold. When the reference then started, the VGN step lifted the drains towards VDD or past it, and the outputs settled 2.5 us to 3.2 us after the reference. A reference stopped for 10 us while running gave peaks of 29 uA to 36 uA on its return. The power-down cell now senses IN with MR1 against a long PMOS load. When MR1 reads absent for longer than a timer, RA enters the power-down state, and a pull-down of 0.1 uA to 0.8 uA keeps IN low while the macro is held with EN high. A returning reference lifts the released IN within tens of nanoseconds, and the macro runs the same wake-up sequence as after an EN edge, from a full precharge.

The detector failed twice on the way. The first one had a sense of W/L=1 and a 0.6 us timer, and it read the rising VGN of every wake-up as a missing reference, so it restarted the wake-up until the run ended (8.5 us at tt). The second one cured that with a sense of W=4 and a timer of 1 us to 3 us, but a sense that sensitive read a loss only after VGN had sagged for 0.5 us to 1.9 us. A reference lost for 3 us then returned before the timer ended, so the macro never powered down, and the bare reference recovered the sagged gate only 2.44 us after its return at ss_hot. The sense is now W=3 and the timer (MR5 into CZ) takes 0.15 us to 0.5 us. The timer is held reset for about 0.5 us after each release (WK), while VGN still rises, which is what the long timer had covered. A loss of 1 us to 3 us now ends with every output within 1 % 1.9 us after the return at worst (ss_cold, a loss of 1.5 us, where the timer ends just after the return). The pull-down was first two series NMOS devices with their gates at VDD, which drew 1.2 uA to 6.6 uA from the reference while held and left a 10 uA reference only 3.4 uA of margin at ff_cold. It now copies the current of a small diode chain, 0.1 uA to 0.8 uA.

Rows lateref_drain, lateref_peak, lateref_time, refloss_drain, refloss_peak and refloss_time judge a late start and a 10 us loss at every corner, and ``make edges`` sweeps the loss from 0.5 us to 100 us. The figures of losses of 1 us to 2.5 us above come from one-off runs of this check on an intermediate state of the cell.

Mirror drains above VDD at every wake-up
----------------------------------------

The PMOS drain clamp MK held each mirror drain below VGN plus a PMOS threshold. At ss_cold that threshold is about 1.1 V, so the drains of X1 to X4 still reached 1.85 V with VDD at 1.62 V in an ordinary wake-up, and 30 mV above VDD at tt. The clamp is now an NMOS from X to VSS on the signal XK, which the power-down cell holds high in power-down and releases 80 ns to 100 ns after the other clamps, once the charge aid has shared and the mirror channels have formed. Two first versions failed. Released with the other clamps, XK let the share pump the drains to 3.8 V. Raised at once on entry, it held X at VSS while G1 to G4 were still high, and the cascodes drew 50 uA from every output. XK now rises after ENV on entry and falls slowly after release. Booster R's clamp is held off, because in power-down it would draw the reference through the reference cascode.

An EN pulse at the filter's edge restarted the wake-up for 3 us
---------------------------------------------------------------

In the EN pulse sweep of ``make edges`` a 10 ns low pulse at ff_cold, which just passes the EN filter there, left the outputs outside 1 % for 4.08 us after it (schematic cells, extracted array). The pulse entered the power-down state for only a few tens of nanoseconds, and at the release the charge aid landed VGN at 0.61 V to 0.65 V, while MR1 reads a reference only above 0.66 V at ff_cold (its trip from a DC sweep of IN: 0.61 V at tt, 0.65 V at ss_cold, 0.56 V at ss_hot, 0.58 V at ff_hot). The timer was held reset after release for only 0.12 us at ff_cold and 0.25 us at ss_cold, not the 0.5 us that the cell's note gave, because MNG1 and MNG2 empty CW quickly at the fast corner. So the timer ran out while VGN was still crawling up to its trip, RA powered the macro down again, and the release and the power-down took turns every 0.3 us until VGN happened to cross the trip. The same race was near at a 100 ns pulse, where the timer reached 0.44 V of its 0.8 V trip.

The blank is now four series devices of 8 um (MNG1 to MNG4) into a CW of 16 by 32 um: 0.33 us at ff_cold was enough in one-off runs, and the cell gives 0.44 us at ff_cold, 0.80 us to 0.96 us at tt, ff_hot and ss_cold, and 1.57 us at ss_hot. The 10 ns pulse then recovers in 1.43 us. A lower trip was tried first, MR1 at W=6 with MR2 at L=16, which moved the trip down by about 60 mV and also cured the pulse. It was dropped, because a sense that reads the loss later let a 3 us loss go unseen at ss_hot: the macro never powered down, VGN sagged to 0.50 V, and the outputs were within 1 % only 2.44 us after the reference returned (2.05 us at ss_cold). The sweeps of ``make edges`` now include pulses of 7 ns and 15 ns and a loss of 2 us, the lengths between which these two faults hid.

Mirror drains pumped above VDD during a supply ramp
---------------------------------------------------

A 10 us supply ramp with EN tied high put XR 0.73 V above VDD at ss_cold (2.07 V with VDD at 1.35 V), X1 72 mV above it, and XR 0.30 V to 0.47 V above VDD at tt, ss_hot and ff_cold (ramp bench with the figure x_over_vdd_mv added, on the cell before this repair). The reference-absent hold releases the macro as soon as the reference lifts IN, near 1.26 V at ss_cold, where the bias generator does not yet make VBN and VBP. The boosters then have no bias, the reference cascode is off, and the mirror drains float. The mirror gates are 800 um2 each, and as the reference charges VGN their channels draw charge from the floating drains, which lifts them by more than the gate moves. Row ramp_peak could not see this, since the outputs stay below 20 uA.

Each booster now has a gate clamp MC, an nfet_01v8_lvt of 2 by 1 um with its gate and drain on X and its source on VGC, so no drain rises more than an lvt threshold above the mirror gate. VGC is the mirror gate passed through MV in fanout_pd while RUN is high, and it floats in power-down. A first version tied MC straight to VGN: in power-down, with VGN clamped to VSS and GR held at VDD, it carried the whole reference from IN through the reference cascode and XR into VGN (10 uA at ff_hot), which the powered-down current row would have failed. A first MV of W=1 left VGC 0.18 V above VGN at ff_cold while the five clamps returned the channel charge, so X1 still rose 7 mV above VDD; MV is now an lvt device of W=4. In operation X sits about 0.5 V below VGN, MC is off, and its leakage moves an output by under 0.001 % at ff_hot. At W=0.42 a 100 us ramp at ss_cold still brought every drain to within 2.3 mV of VDD near 1.1 V, where the macro wakes; at W=2 the least margin there is 50 mV. The new project row ramp_drain judges the highest mirror drain less VDD during 1 us, 10 us and 100 us ramps, counted from the time VDD passes 0.2 V.

Thirty macros' operating point at ff_cold
-----------------------------------------

The model bench's deck of 30 macros, each drawing its own mismatch, took 10 minutes at ff_cold and 1 to 2.5 minutes at the other corners, and it ran twice in CI (its rows, and the planted fault on the reference length). At ff_cold ngspice failed its direct solution, dynamic and true gmin stepping, and found the operating point only by source stepping, over 7,500 iterations in a five-macro copy. The bench now solves one macro without mismatch first, reads every node of it from an ASCII raw file, and starts all 30 macros there with .nodeset. The direct solution then converges in 9 iterations in the five-macro copy, the figures of the 30 macros are the same to 6 pA as with the gmin stepping that a start on a few nodes needed, and the bench takes 3.4 minutes at ff_cold, most of it in ngspice's expansion of the mismatch parameters.

Time figures that depend on the step at ff_hot
----------------------------------------------

The step check of ``make edges`` found the wake-up time with EN at 0.7 VDD at ff_hot 1.21 us at a 2 ns step and 1.38 us at 1 ns, and lateref's time 1.31 us against 1.48 us. The waveforms agree to 0.01 % of the output: after the charge aid shares, the outputs ring once, and the trough at about 2.4 us reaches 0.98 % of the final current, so a step that shaves the trough moves the last crossing of the 1 % band by 0.17 us. At 0.5 ns the two figures are 1.395 us and 1.495 us, within 1 % of those at 1 ns, so the wakeup and lateref benches now run at 1 ns.

Booster load split into two fingers
-----------------------------------

The booster's load ML was first drawn as two fingers of W=2 with dummies. A W=2 pfet_01v8 falls in another model bin than the schematic's single W=4 device, and the booster's gain at its operating point fell from 42.7 dB to 36.9 dB at ss_cold, under the 40 dB of row booster_gain (``signoff run signoff/fanout_boost.toml``). ML is now one W=4 finger between two dummies on diffusions of their own, which gives 41.8 dB. The input device MI is split into two W=2 fingers, as the replica in the bias generator is, and costs only about 0.2 dB.

Rules met while drawing the leaf cells
--------------------------------------

Magic's full rules caught these on the way, each fixed in the cell's script before its first clean run:

- A port box that held two labels: the booster's internal label F lay inside the VSS strap's pin box, and ``port make`` refused the box. The label is now made after the ports.
- Vias at the end of a 0.3 um track lacked their metal overlap (via2.4a, met2.5) in the booster and the bias generator. Each track now runs 0.2 um past its via.
- Tap contacts inset 0.115 um on 0.4 um taps in the bias generator (licon.7, li.5). The taps are now 0.5 um with the contacts inset 0.165 um.
- The bias generator's VBN sinks lay more than 15 um from a tap once the stripe under them was removed (LU.2). The stripe is back, and MB now runs its gate in y so that the row fits under the capacitors.
- In fanout_pd, metal4 lines beside the wide capacitor plates kept 0.3 um where 0.4 um is needed (met4.5b), and the contact pad of an L=0.15 gate came 0.20 um from the next gate across a supply contact (poly.2). The gap and the supply contact spacing now follow from those rules.

DC sweeps lost the running state with the switches in 4 um fingers
------------------------------------------------------------------

The power-down cell was first drawn with its wide switches as 4 um fingers: the VGN clamp KV as ten, the tie switches MTP and MTN as four each and the aid switches MAP1 and MAP2 as two each, while the schematic has KV as four fingers of 10 um and the others as single devices. LVS merges parallel fingers, so it passed, but with the extracted cell the transfer bench gave 99.99 % at ff_hot and the stuck bench 100 % at ff_cold. The DC equations of the macro also balance with the run logic's gates near their trip points, the VGN clamp half on and every output off. At some sweep points ngspice's Newton iteration and gmin stepping failed, and source stepping found that balance. The switches are now drawn at the schematic's finger widths (KV four fingers of 10 um, MTP and MTN two fingers of 8 um, with the schematic changed to two fingers as well, MAP1 and MAP2 one finger of 8 um), so the extraction uses the same model bins as the schematic, and the transfer and stuck sweeps reach the running state at every corner again (``signoff sim`` of both benches at the five corners). Source stepping is still needed at a few points at ff_cold, where it happens to land on the running state, so these sweeps stay fragile. Nodesets did not help, because ngspice's DC sweep starts its first point from the junction voltages and ignores them, and an operating point by transient (``optran``) left its end state up to 4 % away from the solution.

The operating point of the match bench still landed there once: mismatch sample 15 at ff_cold, through true gmin stepping, in ``make mismatch``, so that the three-sigma rows at ff_cold would have failed. Nodesets on the run logic and the main nodes of the macro cured that sample but sent four others of the first 30 there. The match bench now draws 10 uA from the sense node RQ for its first DC point, which leaves only the running state, and releases it to zero in a second point, from which the Newton iteration continues to the macro's own operating point. Sample 15 then gives -0.033 % at OUT1, the same as the nodeset start, and on four samples a release in ten steps gives the same figures to 1e-6 %.

Device probes inside the drawn cells
------------------------------------

The headroom bench read VDSAT from devices inside the boosters and the bias generator, and the loop bench read the gm of booster 1's input device. The extracted cells name their devices X0, X1 and so on, so those probes would no longer resolve. Each probed device now has a replica in the bench with the schematic's size, its terminals driven by copies of the real nodes, as the array's devices already had. The replicas gave the same margins to 0.7 mV at tt and ss_hot on the schematic cells. The internal nets that the benches read (F in the booster, XD and FR in the bias generator) carry labels in the layouts, so they keep their names in the extraction.
