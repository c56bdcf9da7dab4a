# lugbiasfanout: bias fan-out macro for SKY130

lugbiasfanout is a hard macro that copies one 10 uA reference current into four matched 10 uA current sinks, for the regulators and supervisors of a SKY130 chip. Each output is a regulated cascode whose booster is a folded super-cascode stage: a PMOS common-source input at the mirror drain, folded into an NMOS sink, that holds the drain near 250 mV and drives the cascode gate (the output stage of *Low power high output impedance high bandwidth QFGMOS current mirror*, Section 3). The reference enters a fifth branch built exactly like an output and connected as a diode, so every mirror device sees the same gate and drain voltage. The macro runs from 1.62 V to 1.98 V over -40 C to 105 C with no trim, and powers down on the static pin EN.

```
 IN ──┬────────────────────► DR                               OUT1 … OUT4
      │                      CR ◄── GR ◄── booster R ◄── XR     C1 … C4 ◄── G1…G4 ◄── boosters 1…4 ◄── X1…X4
      │                      MR                                 M1 … M4
      └── tie switch ── VGN ─┴────────── gates of MR, M1…M4 ──────┘
                         │
                         └──► bias generator ──► VBP, VBN, VBC, VXT ──► rail follower ──► VS ──► five boosters
 EN ──► filter ──► power-down switches, held also while no reference flows into IN: open the tie, clamp G1…G4,
        then VGN, then X1…X4 to VSS and GR, VBP to VDD, precharge the charge aid CA to VDD, share it into VGN at wake-up
```

All four leaf cells are drawn in Magic and extracted, and every testbench simulates their extracted netlists: the mirror array with its cascodes and reference column (`fanout_array`, mirror devices of W=40 and L=20, 800 um2 each, sized so that every output stays within 1 % of IN at three sigma), the booster (`fanout_boost`, five instances), the bias generator (`fanout_bias`) and the power-down cell (`fanout_pd`). The wiring between the cells is still an estimate in `spice/fanout.spice`, until the macro's top cell is drawn.

The macro has no logic. EN drives the power-down switches through transistor-level inverters inside `fanout_pd`, so there is no logic testbench, no Liberty view and no OpenROAD flow. A behavioural model in Python (`model/`) stands beside the transistors, fitted again at every corner from block testbenches of the same netlists.

The [datasheet](doc/datasheet.rst) is the user guide: pins, operating conditions, electrical characteristics over the corners, the main curves and how to integrate the macro.

## Key parameters

Least, typical (tt) and greatest values over the five corners tt, ss_cold, ss_hot, ff_hot and ff_cold, from `signoff run signoff/fanout.toml` with every leaf cell extracted. The accuracy figure is the mean less and plus three sigma of 30 fixed-seed samples of each output against IN.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| Reference current into IN | | 10 | | uA |
| Output current, each of OUT1 to OUT4 | | IN | | |
| Output voltage range | 0.6 | | VDD - 0.3 | V |
| Worst output error without mismatch, 0.6 V to VDD - 0.3 V | | 0.0007 | 0.0060 | % |
| Each output against IN, three sigma | -0.81 | | 0.73 | % |
| Output impedance, least over the output range | 1623 | 5047 | | MOhm |
| Wake-up from EN to 1 % of the final current, 2 pF per output | 1.34 | 1.46 | 1.86 | us |
| Peak output current during wake-up | 15.8 | 17.4 | 19.4 | uA |
| Overhead supply current | | 36.8 | | uA |
| Powered-down current, outputs at 0.9 V | | 0.7 | 2.3 | nA |

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | |
| VSS | ground | 0 V | |
| IN | current input | 10 uA into the pin, which sits at VGS of the mirror (0.69 V to 0.77 V), with at most 1 pF on the pin | reference from a PMOS current source on VDD. More capacitance at IN slows the wake-up beyond the specification's 2 us, and a few picofarads more can keep the macro from waking, because it powers down again before IN has settled. |
| EN | static input | high at 0.7 VDD or more, low at VSS | high: on. Low: powered down, with IN released. The powered-down current is taken with EN at VSS, and a low level above VSS adds the EN input's through current. |
| OUT1 to OUT4 | current sinks | 0.6 V to VDD - 0.3 V | 10 uA each |

## Known issues

These cases of the design review (`doc/design_review.rst`) are open.

| Id | Issue | Severity |
|---|---|---|
| S5 | The four leaf cells take 16,931 um2 with every capacitor over its own cell's devices, above the 15,000 um2 aim and within the 20,000 um2 budget before the wiring between them. The macro's area stays open until its top cell is drawn. | medium |
| E5 | At ss_hot a reference lost for 1.5 us from 0.3 us after a wake-up settles 2.013 us after its return, against 2 us, because the timer's blank after release lasts 1.57 us there and the loss goes unseen (a reviewer's own testbench). | medium |
| C1 | At ff_cold with the capacitors high (a crossing corner), the charge aid lands VGN only 14 mV below its final value, and the outputs peak at 20.9 uA, against 20 uA, in the wake-up, after a 100 ns EN pulse and when a late or lost reference starts again. A smaller CA fixes it but brings lateref_time at ss_cold to 1.99 us. | medium |
| C2 | At the fs crossing corners a 100 us supply ramp with EN tied high lifts a mirror drain up to 111 mV above VDD (fs, 1.62 V, -40 C). | medium |
| C3 | The macro's DC equations also balance with every output off and the run logic near its trip points, where a DC solver can land. The match bench holds the sense node RQ for its first point; the transfer and stuck sweeps still pass a few points at ff_cold through source stepping. A transient leaves that balance, so it concerns the testbenches. | low |
| T5 | Every transient testbench integrates with gear and takes its step as a parameter, and `make edges` records in `runs/edges.md` that each figure moves by less than 2 % when the step is halved, with three exceptions: wakeup's peak_in_v at ss_cold with EN at 0.7 VDD, whose window opens while IN still falls, so it samples a slope (no row uses it), and the ramp's x_over_vdd_mv on a 1 us ramp at ss_cold and ff_hot (2.3 % to 2.6 %, about 5 mV at 200 mV from the limit). | low |

## Results

Every figure below comes from one whole run, `signoff run signoff/fanout.toml` (`make signoff`, here the run inside a clean-clone `.ci/run`), at the five corners tt, ss_cold, ss_hot, ff_hot and ff_cold. Every leaf cell is simulated from its extracted netlist (capacitance only), and the wiring between the cells from the estimates in `spice/fanout.spice`, so the source column reads "extracted cells". The kit inverter that drives EN in the testbenches is simulated from the kit's own layout. The model rows come from the model bench in the same run, whose model is fitted from block testbenches of the same netlists. The worst value over the corners is given, with the corner where it occurs. The mismatch rows are the sigma of 30 fixed-seed samples at tt.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Worst output error, 0.6 V to VDD - 0.3 V, typical | at most 1 % | 0.00075 % | tt | extracted cells |
| Worst output error, 0.6 V to VDD - 0.3 V | at most 1 % | 0.0060 % | ff_hot | extracted cells |
| Systematic output error at 0.9 V | at most 1 % | 0.0056 % | ff_hot | extracted cells |
| Output-to-output mismatch sigma | at most 1.0 % | 0.22 % | tt | extracted cells |
| Output-to-output mismatch sigma, stretch | at most 0.5 % | 0.22 % | tt | extracted cells |
| Output impedance, 0.6 V to VDD - 0.3 V | at least 300 MOhm | 1623 MOhm | ss_hot | extracted cells |
| Wake-up to 1 % of final current, 2 pF per output | at most 2 us | 1.86 us | ss_cold | extracted cells |
| Phase margin of every booster loop, 2 pF per output | at least 55 deg | 81.9 deg | ff_cold | extracted cells |
| Phase margin of the rail follower | at least 55 deg | 67.7 deg | ff_cold | extracted cells |
| Phase margin of the input loop | at least 55 deg | 84.0 deg | ff_cold | extracted cells |
| Overhead supply current | at most 60 uA | 36.8 uA | tt | extracted cells |
| Powered-down supply current, outputs at 0.9 V | at most 200 nA | 2.3 nA | ff_hot | extracted cells |
| Model against transistors at 0.9 V | at most 0.5 % | 0.000047 % | ss_hot | model against extracted cells |
| Model's worst output error | at most 1 % | 0.0061 % | ff_hot | model, fitted from extracted cells |

The systematic error is tiny, so mismatch sets the accuracy. Each output's error against IN, taken as the mean less and plus three sigma of 30 fixed-seed samples, is judged at every locked corner by the project rows accuracy_out1 to accuracy_out4 below. Outside CI, `make mismatch` runs 200 samples at tt and 100 at each other locked corner on the extracted cells (`runs/mismatch.md`). The worst three-sigma error of one output against IN is 0.58 % at tt (OUT2, 95 % interval 0.51 % to 0.66 %) and 0.73 % at ff_cold (OUT3, 0.63 % to 0.89 %), and every sample at every corner has all four outputs within 1 % of IN (at ff_cold that share is 100 %, with a 95 % interval of 96.3 % to 100 %). The choice of the mirror's size and the runs behind it are in `runs/accuracy.md`.

The project adds its own rows to the same run, all met at the five corners on the same extracted cells:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Output 1 against IN, mean less and plus three sigma of 30 samples | within 1 % | 0.64 % | ff_cold |
| Output 2 against IN, mean less and plus three sigma of 30 samples | within 1 % | 0.71 % | ff_cold |
| Output 3 against IN, mean less and plus three sigma of 30 samples | within 1 % | -0.81 % | ff_cold |
| Output 4 against IN, mean less and plus three sigma of 30 samples | within 1 % | -0.59 % | ff_cold |
| Worst output's shift of its ratio to MR from the drawn SA and SB | at most 0.05 % | 7.1e-8 % | ss_cold |
| Mirror device drain above its VDSAT, outputs at 0.6 V | at least 60 mV | 102 mV | ff_cold |
| Cascode drain above its VDSAT, outputs at 0.6 V | at least 50 mV | 125 mV | ss_hot |
| Every booster and bias generator device above its VDSAT | at least 50 mV | 116 mV | ff_cold |
| Peak output current during wake-up | at most 20 uA | 19.4 uA | ff_cold |
| Mirror gate below its final value while the charge aid shares | at least 20 mV | 55 mV | ff_cold |
| Lowest VS from power-down through wake-up | at least -100 mV | 769 mV | ff_hot |
| Highest VS above VDD from power-down through wake-up | at most 100 mV | 10.6 mV | ss_hot |
| Outputs 3 and 4 with output 1 open and output 2 shorted | at most 1 % | 0.0073 % | ff_hot |
| Output error after a 10 us supply ramp with EN tied high | at most 1 % | 0.0052 % | ff_hot |
| Highest output current during a 1 us, 10 us or 100 us supply ramp with EN tied high | at most 20 uA | 19.6 uA | ff_cold, 1 us |
| Highest mirror drain less VDD during a 1 us, 10 us or 100 us supply ramp with EN tied high, once VDD passes 0.2 V | at most 0 mV | -46.7 mV | ss_hot, 100 us |
| Worst output error with EN high at 0.7 VDD | at most 1 % | 0.0060 % | ff_hot |
| Wake-up with EN high at 0.7 VDD | at most 2 us | 1.87 us | ss_cold |
| Input loop phase margin with EN high at 0.7 VDD | at least 55 deg | 84.0 deg | ff_cold |
| Lowest VS around a 5 ns or 100 ns low pulse on EN | at least -100 mV | 603 mV | ff_hot, 100 ns |
| Highest VS above VDD around a 5 ns or 100 ns low pulse on EN | at most 100 mV | 26.0 mV | ss_cold, 100 ns |
| Output error 10 us after a 5 ns or 100 ns low pulse on EN | at most 1 % | 0.0051 % | ff_hot, 5 ns |
| Highest output current from the fall of EN through the wake-up after the pulse | at most 20 uA | 19.5 uA | ff_cold, 100 ns |
| End of the pulse to every output within 1 % | at most 2 us | 1.85 us | ss_cold, 100 ns |
| Highest mirror drain less VDD, EN high before the reference starts | at most 0 mV | -847 mV | ss_hot |
| Highest output current once a late reference starts | at most 20 uA | 19.4 uA | ff_cold |
| Start of a late reference to every output within 1 % | at most 2 us | 1.95 us | ss_cold |
| Highest mirror drain less VDD, reference stopped for 10 us while running | at most 0 mV | -418 mV | ff_hot |
| Highest output current after the reference stops and returns | at most 20 uA | 19.4 uA | ff_cold |
| Return of the reference to every output within 1 % | at most 2 us | 1.95 us | ss_cold |
| Model's error against the macro's at 0.6 V, 0.9 V and VDD - 0.3 V | at most 5 ppm of IN | 1.17 ppm | ss_hot |
| Model's Rout against the macro's at 0.6 V and VDD - 0.3 V | within 15 % | 4.3 % | ss_hot |
| Model's sigma over the sigma of 30 macro samples, worst output | 0.7512 to 1.4657 | 0.839 | ff_cold |

The model rows can fail: a copy of the model without its gain-error term misses the 5 ppm row by 33 ppm at ss_hot, and one without its Rout term by 9 to 16 ppm at every corner (tests/test_model.py). The sigma row's band holds 95 % of the worst of four outputs' ratios when the model is right. For a single output the band would be 0.7964 to 1.3443. The ratio is the model's sigma over the sigma of one set of 30 samples, so it moves whenever the netlist gains or loses a device, because every device draws its own mismatch in turn: it was 1.33 to 1.35 at the five corners three repairs ago, 0.86 to 0.88 on the schematic cells, and is 0.84 to 1.24 with the cells extracted. The model takes its threshold matching constant from 64 mirror units in the model bench (3.20 mV um at tt).

`build/signoff/fanout/spec/table.md` lists every row after each run. Each leaf cell has a configuration of its own, which checks DRC, LVS and one row on the cell alone: `signoff/fanout_array.toml` the worst output-to-reference ratio of the array with its cascode gates set by the testbench (0.19 % at ff_hot), `signoff/fanout_boost.toml` the booster's gain (41.8 dB at ss_cold, at least 40 dB), `signoff/fanout_bias.toml` the X target above the mirror device's VDSAT (101 mV at ff_cold, at least 60 mV) and `signoff/fanout_pd.toml` the power-down cell's supply current with EN low (0.42 nA at ff_hot, at most 20 nA). Items that are not built or not met stand in `signoff/pending`, which CI prints. Every row is met, so it lists only what is not built yet: the top cell and the ratio macro, under keys of the project's own that the verdict does not read. All five configurations end in `SIGNOFF PASS`.

Three planted faults are patches that signoff applies to a copy of the project. Each must be caught, and each is:

| Fault | Slip | Caught by |
|---|---|---|
| compensation_dropped | the booster's compensation capacitor deleted from its schematic and its layout script | pm_booster, 26.4 to 33.8 deg, with the booster extracted |
| reference_length | MR drawn and netlisted at L=18 in place of 20 | model_accuracy, 9.85 % to 9.90 % |
| cascode_strap_open | one cascode's gate strap left out of the layout | LVS |

Outside CI, `make crossings` runs every testbench but the model and match benches at eleven crossing corners (fast devices at 1.62 V, slow devices at 1.98 V, both skewed processes, resistors and capacitors against the devices) on the extracted cells (`runs/crossings.md`). Eight rows miss there, in two groups that are open cases of the review table (C1 and C2 under Known issues): at ff_cold with the capacitors high the outputs peak at 20.87 uA to 20.97 uA in the wake-up, after a 100 ns EN pulse and when a late or lost reference starts, and the charge aid lands VGN only 14.2 mV below its final value; at the fs corners a 100 us supply ramp with EN tied high lifts a mirror drain 54 mV to 111 mV above VDD. The same misses appear with the new cells simulated from their schematics, in one-off runs at two of those corners. Every other row is met at every crossing corner.

## Layout

Each leaf cell is drawn by a short Magic Tcl script in `layout/`, from a few size variables, with the painting procedures that the scripts share in `layout/paint.tcl`. `make` builds every cell into `build/layout/`, and each has a configuration of its own in `signoff/` that checks DRC (Magic's full rules and the kit's KLayout deck), LVS against its schematic and one row on the cell alone. The areas are the LVS figures of those runs.

| Cell | Size | Area | Row of its own configuration |
|---|---|---|---|
| `fanout_array` | 77.00 um by 103.32 um | 7,956 um2 | worst output-to-reference ratio error of the array, at most 1 % |
| `fanout_boost` | 12.50 um by 23.35 um | 292 um2, 1,460 um2 for five | gain from X to B at 10 Hz at the cascode gate level, at least 40 dB |
| `fanout_bias` | 50.80 um by 30.20 um | 1,534 um2 | X target above the mirror device's VDSAT, at least 60 mV |
| `fanout_pd` | 71.20 um by 84.01 um | 5,982 um2 | supply current with EN low, at most 20 nA |
| all four leaf cells | | 16,931 um2 | |

Every MIM capacitor lies over the devices of its own cell, so the capacitors cost no area of their own. The macro's top cell will need the 16,931 um2 of its leaf cells plus the wiring between them. With the five boosters in a row above the array's five columns (the booster is exactly one column pitch wide, with X and B under the array's X and G pins) and the bias generator and the power-down cell stacked beside them, the plan is about 153 um by 127 um, or 19,400 um2: within the 20,000 um2 budget, above the 15,000 um2 aim. Reaching the aim takes the charge aid CA (64 by 64 um) off the power-down cell and over the array's mirror columns, where it must cover every column alike.

![Layout of fanout_array](doc/fanout_array.png)

The array is 77.0 um by 103.3 um. Each of the five mirror columns is one diffusion with four fingers along the channel and five contact strips, with the sources on the two outer strips and the middle one. MR fills the centre column. Every other column holds one output's bottom pair of fingers and its mirror twin's top pair (M1 with M4, M2 with M3), so every device has one finger at each position along the diffusion, two drain strips and its centroid at the centre of the array. Narrow dummy columns close both ends, a p-tap stripe lies in every gap between mirror columns, and the thick-oxide cascodes sit in their own row above the X bus lines, which have a VSS line on each outer side. VGN leaves at the bottom edge and the other signal pins at the top edge, all on second metal, and VSS is a third-metal strap along the bottom edge.

The kit's nfet_01v8 has length-of-diffusion terms (SA and SB) that Magic's extraction never writes. The layout script therefore also writes `build/layout/fanout_array_fingers.spice`, which lists every mirror finger with its drawn SA and SB, and the stress bench compares those fingers with the same fingers without SA and SB. The project row stress_shift holds the worst output's shift of its ratio to MR to 0.05 %. It is below 1e-7 % at all five corners (`signoff sim signoff/fanout.toml stress --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`), because every device sees the same positions. The same bench gave 0.27 % at tt and 0.32 % at ss_cold for a copy of the finger list in which M3 and M4 had every finger at the diffusion ends and M1 and M2 none.

The five mirror drain nets carry the same junctions, wire lengths and via counts. `python3 scripts/xcaps.py` prints them side by side from `build/extracted/fanout_array.spice`, which `signoff extract signoff/fanout_array.toml fanout_array` writes:

| Net | Extracted capacitance | Mirror drain area | Mirror drain perimeter |
|---|---|---|---|
| XR | 26.42 fF | 5.8 um2 | 41.16 um |
| X1 | 27.07 fF | 5.8 um2 | 41.16 um |
| X2 | 27.18 fF | 5.8 um2 | 41.16 um |
| X3 | 27.17 fF | 5.8 um2 | 41.16 um |
| X4 | 27.09 fF | 5.8 um2 | 41.16 um |

XR is about 0.7 fF lower because both of its drain tracks run in the reference column, while every other X net shares its column with another X net.

![Layout of fanout_boost](doc/fanout_boost.png)

The booster is one column pitch of the array wide, so the five instances abut side by side and join their horizontal lines (VS, VBN, VBC, VBP, XK, VGC and the VDD and VSS straps) at the cell edges. X and B leave at the bottom edge on second metal. The input device MI is two fingers of W=2 and L=2 with a dummy at each end, the fold sink MS1 and MS2 share one diffusion with dummies at its ends, and the load ML is one W=4 finger between two dummies, so every matched device sees the same neighbours as in the five boosters' mismatch samples. The compensation capacitor CC (9 by 9 um) lies over the fold sink and the load.

![Layout of fanout_bias](doc/fanout_bias.png)

The bias generator's PMOS copies on VBP share one diffusion row with a dummy at each end, with the diode MPD near the centre and the two load units of the replica at the ends, and its NMOS sinks on VBN form a second row in the same pattern. The rail follower's replica MIR1 and MIR2 is drawn in exactly the shape of the booster's input device, over its sinks, and the mirror replica MXD stands beside the follower MXF under one gate poly. CE (24 by 24 um) and CV (22 by 22 um) cover all of the cell but three copy units and a dummy at the top edge. VS, VBN, VBC and VBP leave at the top edge, which faces the booster row.

![Layout of fanout_pd](doc/fanout_pd.png)

The power-down cell is six rows of devices, each with its NMOS on the left and its PMOS in an n-well on the right, under its capacitors: CA (64 by 64 um) covers the five lower rows, and CX, CF, CW, CZ and CB the top row. The wide switches keep the schematic's finger widths (the VGN clamp four fingers of 10 um, the tie switches two of 8 um), so the extraction uses the schematic's model bins. G1 to G4, GR, VGN and TIE leave at the left edge and the lines to the bias generator and the boosters at the right edge.

## Power-down and wake-up

EN enters two inverters and a filter that is slow on both edges, so the macro sees a full-rail, filtered enable. A low pulse of 5 ns or less changes nothing at any corner, and one of 100 ns or more powers the macro down (rows glitch_recovery_time and glitch_peak). Between 5 ns and 100 ns the outcome depends on the corner. The macro runs only while EN is high and a reference flows into IN. When either ends, the power-down cell enters the power-down state, and it releases the clamps 80 ns to 160 ns after both hold again, so the charge aid is always fully precharged and every wake-up starts from the same state.

With EN low the tie opens, so IN is released and your reference source settles at its compliance near VDD and draws no current. G1 to G4, VBN, VBC and RG are clamped to VSS at once, VGN about 20 ns later, and the mirror drains X1 to X4 after that, so no output draws the mirror gate's charge on the way down. GR and VBP are held at VDD. Every mirror device, output cascode, booster and bias branch is then off, the reference cascode stays on, and the shunt holds VS at VDD. Outputs held anywhere in their range see only leakage.

When the macro wakes, the tie closes while the VGN clamp still holds, so the charge stored on IN drains to VSS. When the clamps let go, the charge aid shares an 8.2 pF capacitor, precharged to VDD in power-down, with the 24 pF of mirror gate on VGN, which puts VGN 55 mV to 138 mV below its final value within nanoseconds. The mirror drains stay clamped for about 100 ns more, so the channel charge that the share draws lifts no drain. The reference current charges the rest of VGN, the bias generator, the rail follower and the boosters follow, and the boosters bring the output cascodes up. Each output reaches 1 % of its final current within 1.86 us at the worst corner (ss_cold) with 2 pF and a PMOS diode on it, and peaks at no more than 19.4 uA on the way.

The reference-absent detector senses IN and enters the power-down state 0.55 us to 2.0 us after the reference stops. For 0.44 us (ff_cold) to 1.6 us (ss_hot) after every release its timer is held reset (figures of the schematic cell, whose blank capacitor the drawn cell's wiring raises by about 8 %), while VGN still rises from the share towards its final value. While the macro is held with EN high, a pull-down of 0.1 uA to 0.8 uA keeps IN low, and a returning reference lifts it within tens of nanoseconds.

Each booster has a gate clamp from its mirror drain to VGC, the mirror gate passed through a switch while the macro runs, so no drain rises more than an lvt threshold above the mirror gate. That matters while the supply ramps with EN tied high: the macro wakes as soon as the reference lifts IN, near 1.1 V to 1.3 V at ss_cold, before the bias generator works, and without the clamps the rising mirror gates lifted the floating drains up to 0.73 V above VDD. In operation the clamps are off, and in power-down VGC floats, so they carry no reference.

Every event that a chip lives through runs the same sequence. The figures below are the worst over the five corners, from the testbenches of the sign-off run (extracted cells).

| Event | What the macro does | Worst peak at any output | Worst time to 1 % |
|---|---|---|---|
| EN rises, reference present | wakes up | 19.4 uA (row wakeup_peak) | 1.86 us from the edge (row wakeup) |
| Supply ramp of 1 us to 100 us with EN tied high | held until the reference can lift IN, then wakes up | 19.6 uA (row ramp_peak) | |
| EN low for 5 ns while running | nothing | 10.3 uA (row glitch_peak) | 0 us after the pulse (row glitch_recovery_time) |
| EN low for 100 ns while running | powers down, then wakes up | 19.5 uA (row glitch_peak) | 1.85 us after the pulse (row glitch_recovery_time) |
| EN high before the reference starts | held until the reference flows, then wakes up | 19.4 uA (row lateref_peak) | 1.95 us from the reference (row lateref_time) |
| Reference stopped for 10 us while running | powers down 0.55 us to 2.0 us after the stop, wakes up on its return | 19.4 uA (row refloss_peak) | 1.95 us from the return (row refloss_time) |

No mirror drain rises above VDD in any of these events at the five corners (rows ramp_drain, lateref_drain and refloss_drain; the least margin is 47 mV, on a 100 us ramp at ss_hot), but at the fs crossing corners a 100 us ramp does lift one (C2). `make edges` sweeps supply ramps from 1 us to 1 ms, EN pulses from 1 ns to 100 ns, pulses during a wake-up, references from 0 to 1 ms late and losses from 0.5 us to 100 us at the five corners, and writes `runs/edges.md`. That record was made on the schematic cells with the extracted array, before the other cells were drawn, and was not run again: over those sweeps no output exceeded 19.2 uA, every output was within 1 % of its final value 1.78 us or less after the event, and every mirror drain stayed below VDD. The drawn cells' wiring makes every wake-up about 0.1 us to 0.2 us slower at the slow corners, as the rows above show.

Keep these in mind when you integrate the macro:

- You can tie EN high. The outputs stay off while the supply is too low for your reference to reach IN, near 1.1 V to 1.3 V at ss_cold.
- You can start the reference before or after EN. A reference that stops for more than about 0.5 us to 2 us powers the macro down until it returns.
- A low glitch on EN that passes the filter costs a full wake-up, about 2 us without output current.

## Getting started

On a fresh machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout and `signoff` on the PATH, two commands do everything. `make check` installs the Python packages that the tests import.

```
make sim      # netlist the cells and run the macro at the typical corner
make check    # netlist, run the tests and run signoff on every configuration
```

`make sim` prints the transfer, wake-up and supply figures at tt. `make check` is what CI runs (`.ci/run`). It draws the four leaf cells, then runs the tests and `signoff run` on all five configurations in `signoff/` side by side, which also plant the faults that each must catch. On a clean clone with eight cores and an empty HOME, `.ci/run` took 20 min 22 s, over the 15 minutes that the project aims at: `signoff run signoff/fanout.toml` took 829 s for its rows and 384 s for its planted faults. The extracted cells made every testbench about twice as slow as on the schematic cells, and the model bench holds memory slots for its mismatch decks, so no more than two 30-macro decks run at once (each holds about 4.4 GB).

More targets make the records outside CI: `make edges` (supply ramps, EN pulses, late and lost references at the five corners, and the time-step check of every transient testbench, `runs/edges.md`), `make crossings`, `make mismatch` (200 samples at tt and 100 at each other locked corner), `make sizes` (the mirror device candidates), `make cascode` (the cascode candidates at the top of the output range) and `make datasheet` (the datasheet's plots and `runs/datasheet.md`, after `make signoff`). `make doc` redraws the four layout pictures from the built GDS.

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. While you design, `signoff sim signoff/fanout.toml BENCH --corner CORNER` runs one bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf cells (`fanout_array`, `fanout_boost`, `fanout_bias`, `fanout_pd`) with their symbols |
| `layout/` | the Magic Tcl scripts that draw the four leaf cells into `build/layout/`, and their shared painting procedures |
| `spice/fanout.spice` | the two levels above them, `fanout_core` with every loop open at a port pair and `fanout` with the loops closed, and the estimated wire loads |
| `benches/` | the testbenches, plain ngspice decks, and their fixtures, with the model's block testbenches in `benches/model/` |
| `model/` | the behavioural model, its fits and the model bench that signoff runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the benches' measurements and of the model's fits, with their stand-in netlists in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review table, the notes on design failures and the layout pictures |
| `runs/` | records made outside CI (accuracy choice, crossing corners, mismatch, cascode choice, datasheet figures) and the configuration they run through |
| `scripts/` | the scripts that write those records, the datasheet's plots and the layout pictures |
