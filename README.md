# lugbiasfanout: bias fan-out macro for SKY130

lugbiasfanout is a hard macro that copies one 10 uA reference current into four matched 10 uA current sinks, for the regulators and supervisors of a SKY130 chip. Each output is a regulated cascode whose booster is a folded super-cascode stage: a PMOS common-source input at the mirror drain, folded into an NMOS sink, that holds the drain near 250 mV and drives the cascode gate (the output stage of *Low power high output impedance high bandwidth QFGMOS current mirror*, Section 3). The reference enters a fifth branch built exactly like an output and connected as a diode, so every mirror device sees the same gate and drain voltage. The macro runs from 1.62 V to 1.98 V over -40 C to 105 C with no trim, and powers down on the static pin EN.

```
 IN ──┬────────────────────► DR                               OUT1 … OUT4
      │                      CR ◄── GR ◄── booster R ◄── XR     C1 … C4 ◄── G1…G4 ◄── boosters 1…4 ◄── X1…X4
      │                      MR                                 M1 … M4
      └── tie switch ── VGN ─┴────────── gates of MR, M1…M4 ──────┘
                         │
                         └──► bias generator ──► VBP, VBN, VBC, VXT ──► rail follower ──► VS ──► five boosters
 EN ──► power-down switches: open the tie, clamp VGN, G1…G4, VBN, VBC, RG to VSS and GR, VBP to VDD
```

The mirror devices, their cascodes and the reference column (`fanout_array`) are drawn in Magic and extracted. The boosters, the bias generator and the power-down switches are still schematics with estimated wire loads.

The macro has no logic. EN drives the power-down switches through transistor-level inverters inside `fanout_pd`, so there is no logic testbench, no Liberty view and no OpenROAD flow. A behavioural model in Python (`model/`) stands beside the transistors, fitted again at every corner from block testbenches of the same netlists.

The [datasheet](doc/datasheet.rst) is the user guide: pins, operating conditions, electrical characteristics over the corners, the main curves and how to integrate the macro.

## Results

Every figure below comes from one whole run, `signoff run signoff/fanout.toml`, at the five corners tt, ss_cold, ss_hot, ff_hot and ff_cold. The array is simulated from its extracted netlist (capacitance only) and the other cells from their schematics, so the source column reads "extracted array". The two model rows come from the model bench in the same run, whose model is fitted from block testbenches of that extracted array and those schematics. The worst value over the corners is given, with the corner where it occurs. The mismatch row is the sigma of 30 fixed-seed samples at tt.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Worst output error, 0.6 V to VDD - 0.3 V, typical | at most 1 % | 0.00072 % | tt | extracted array |
| Worst output error, 0.6 V to VDD - 0.3 V | at most 1 % | 0.0040 % | ff_hot | extracted array |
| Systematic output error at 0.9 V | at most 1 % | 0.0037 % | ff_hot | extracted array |
| Output-to-output mismatch sigma | at most 1.0 % | 0.50 % | tt | extracted array |
| Output-to-output mismatch sigma, stretch | at most 0.5 % | 0.50 %, missed | tt | extracted array |
| Output impedance, 0.6 V to VDD - 0.3 V | at least 300 MOhm | 1639 MOhm | ss_hot | extracted array |
| Wake-up to 1 % of final current, 2 pF per output | at most 2 us | 1.28 us | ff_hot | extracted array |
| Phase margin of every booster loop, 2 pF per output | at least 55 deg | 85.7 deg | ff_cold | extracted array |
| Phase margin of the rail follower | at least 55 deg | 68.3 deg | ff_cold | extracted array |
| Phase margin of the input loop | at least 55 deg | 77.8 deg | ss_cold | extracted array |
| Overhead supply current | at most 60 uA | 36.8 uA | tt | extracted array |
| Powered-down supply current, outputs at 0.9 V | at most 200 nA | 1.08 nA | ff_hot | extracted array |
| Model against transistors at 0.9 V | at most 0.5 % | 0.00024 % | ss_hot | model against extracted array |
| Model's worst output error | at most 1 % | 0.0042 % | ff_hot | model, fitted from extracted array |

The stretch row gates nothing. With 30 samples the sigma estimate itself spreads by about 13 %, and 200 samples at tt give 0.40 % (`make mismatch`, recorded in `runs/mismatch.md`).

The systematic error is tiny, so mismatch sets the accuracy. From 20000 model samples, the 3-sigma error of one output against IN is 1.30 % at tt and up to 1.55 % at ff_cold, and 92.9 % of parts at tt (83.7 % at ff_cold) have all four outputs within 1 % of IN (`make datasheet`, recorded in `runs/datasheet.md`).

The project adds its own rows to the same run, all met at the five corners. They are judged on the same extracted array:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Mirror device drain above its VDSAT, outputs at 0.6 V | at least 60 mV | 134 mV | ff_cold |
| Cascode drain above its VDSAT, outputs at 0.6 V | at least 50 mV | 113 mV | ss_hot |
| Every booster and bias generator device above its VDSAT | at least 50 mV | 120 mV | ff_cold |
| Peak output current during wake-up | at most 20 uA | 17.9 uA | ff_cold |
| Lowest VS from power-down through wake-up | at least -100 mV | 779 mV | ff_hot |
| Highest VS above VDD from power-down through wake-up | at most 100 mV | 24 mV | ss_hot |
| Outputs 3 and 4 with output 1 open and output 2 shorted | at most 1 % | 0.0036 % | ff_hot |
| Output error after a 10 us supply ramp with EN tied high | at most 1 % | 0.0033 % | ff_hot |
| Worst output error with EN high at 0.7 VDD | at most 1 % | 0.0040 % | ff_hot |
| Wake-up with EN high at 0.7 VDD | at most 2 us | 1.28 us | ff_hot |
| Input loop phase margin with EN high at 0.7 VDD | at least 55 deg | 77.8 deg | ss_cold |
| Lowest VS around a 5 ns low pulse on EN | at least -100 mV | 613 mV | ff_hot |
| Highest VS above VDD around a 5 ns low pulse on EN | at most 100 mV | 22 mV | ss_hot |
| Output error 10 us after a 5 ns low pulse on EN | at most 1 % | 0.0033 % | ff_hot |

`build/signoff/fanout/spec/table.md` lists every row after each run. The array has a configuration of its own, `signoff/fanout_array.toml`, which checks DRC, LVS and the worst output-to-reference ratio of the array alone with its cascode gates set by the testbench (0.14 % at ff_hot). Items that are not built or not met stand in `signoff/pending`, which CI prints. It holds one row, model_sigma, which the behavioural model misses with its fixed seeds. The model bench judges the model against the macro in three rows of its own, model_error_gap, model_rout and model_sigma, whose figures from the schematic are given in the datasheet's section on the behavioural model.

Three planted faults are patches that signoff applies to a copy of the project. Each must be caught, and each is:

| Fault | Slip | Caught by |
|---|---|---|
| compensation_dropped | the booster's compensation capacitor deleted | pm_booster, 21 to 28 deg |
| reference_length | MR drawn and netlisted at L=7 in place of 8 | model_accuracy, 10.6 % to 11.1 % |
| cascode_strap_open | one cascode's gate strap left out of the layout | LVS |

Outside CI, `make crossings` runs the shortest bench of each block at eleven crossing corners (fast devices at 1.62 V, slow devices at 1.98 V, both skewed processes, resistors and capacitors against the devices), and every row is met there (`runs/crossings.md`). The closest is the wake-up peak, 18.7 uA at fs, 1.62 V, -40 C, and the slowest wake-up is 1.41 us at fs, 1.98 V, 105 C.

## Layout

![Layout of fanout_array](doc/fanout_array.png)

The array is 57.0 um by 46.5 um. MR sits in the centre column and each output's four fingers lie symmetric about the centre in both directions, with dummy columns at both ends, the thick-oxide cascodes in their own row above, and a substrate ring.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | |
| VSS | ground | 0 V | |
| IN | current input | 10 uA into the pin, which sits at VGS of the mirror (0.65 V to 0.74 V) | reference from a PMOS current source on VDD |
| EN | static input | CMOS levels of VDD, high at 0.7 VDD or more | high: on. Low: powered down, with IN released |
| OUT1 to OUT4 | current sinks | 0.6 V to VDD - 0.3 V | 10 uA each |

## Power-down and wake-up

EN enters two inverters, so the macro sees a full-rail enable for any CMOS level at EN. The tie between IN and VGN follows EN at once. Every clamp follows a delayed copy of EN that switches the clamps on within a few nanoseconds of EN falling and lets them go about 50 ns after EN rises.

With EN low the tie opens, so IN is released and your reference source settles at its compliance near VDD and draws no current. VGN, G1 to G4, VBN, VBC and RG are clamped to VSS and GR and VBP to VDD. Every mirror device, output cascode, booster and bias branch is then off, the reference cascode stays on, and the shunt holds VS at VDD. Outputs held anywhere in their range see only leakage.

When EN rises, the tie closes while the VGN clamp still holds, so the charge stored on IN drains to VSS. VGN then rises from 0 V on the reference current alone, and because the reference cascode is already on, the input settles as a cascoded diode without overshoot. The bias generator, the rail follower and the boosters follow, and the boosters bring the output cascodes up. Each output reaches 1 % of its final current within 1.28 us at the worst corner with 2 pF and a PMOS diode on it, and peaks at no more than 17.9 uA on the way.

Keep these in mind when you integrate the macro:

- Hold EN low until VDD is within 1.62 V to 1.98 V if the outputs must not overshoot at power-up. With EN tied high, a supply ramp of 1 us gave peaks of 68 uA at ss_cold, because the clamps act only on EN.
- Start the reference before EN rises, or within 20 us after it. With EN high and no reference for 1 ms at ff_hot, the mirror drains were pumped to 2.13 V when the reference started.
- EN is a static pin. A low pulse shorter than about 2 ns is ignored, and a longer one powers the macro down and wakes it again, with a spike of about 1 ns (up to 72 uA) into every output at the power-down edge. After a 5 ns pulse the outputs took up to 6.6 us to settle within 1 %.

## Getting started

On a fresh machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout and `signoff` on the PATH, two commands do everything. `make check` installs the Python packages that the tests import.

```
make sim      # netlist the cells and run the macro at the typical corner
make check    # netlist, run the tests and run signoff on every configuration
```

`make sim` prints the transfer, wake-up and supply figures at tt. `make check` is what CI runs (`.ci/run`), and it took 2 min 42 s on a clean clone with eight cores. It draws the array, runs the tests, and runs `signoff run` on `signoff/fanout.toml` and `signoff/fanout_array.toml`, which also plant the faults that each must catch.

More targets make the records outside CI: `make crossings`, `make mismatch` (200 samples at tt, 30 at ss_cold and ff_hot), `make cascode` (the cascode candidates at the top of the output range) and `make datasheet` (the datasheet's plots and `runs/datasheet.md`, after `make signoff`). `make doc` redraws the layout picture from the built GDS.

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. While you design, `signoff sim signoff/fanout.toml BENCH --corner CORNER` runs one bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf cells (`fanout_array`, `fanout_boost`, `fanout_bias`, `fanout_pd`) with their symbols |
| `layout/` | the Magic Tcl script that draws `fanout_array` into `build/layout/` |
| `spice/fanout.spice` | the two levels above them, `fanout_core` with every loop open at a port pair and `fanout` with the loops closed, and the estimated wire loads |
| `benches/` | the testbenches, plain ngspice decks, and their fixtures, with the model's block testbenches in `benches/model/` |
| `model/` | the behavioural model, its fits and the model bench that signoff runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the benches' measurements and of the model's fits, with their stand-in netlists in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review table, the notes on design failures and the layout picture |
| `runs/` | records made outside CI (crossing corners, mismatch, cascode choice, datasheet figures) and the configuration they run through |
| `scripts/` | the scripts that write those records, the datasheet's plots and the layout picture |
