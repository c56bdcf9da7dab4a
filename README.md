# lugbiasfanout: bias fan-out macro for SKY130

lugbiasfanout is a hard macro that copies one 10 uA reference current into four matched 10 uA current sinks, for the regulators and supervisors of a SKY130 chip. Each output is a regulated cascode whose booster is a folded super-cascode stage: a PMOS common-source input at the mirror drain, folded into an NMOS sink, that holds the drain near 250 mV and drives the cascode gate (the output stage of *Low power high output impedance high bandwidth QFGMOS current mirror*, Section 3). The reference enters a fifth branch built exactly like an output and connected as a diode, so every mirror device sees the same gate and drain voltage. The macro runs from 1.62 V to 1.98 V over -40 C to 105 C with no trim, and powers down on the static pin EN.

```
 IN ──┬────────────────────► DR                               OUT1 … OUT4
      │                      CR ◄── GR ◄── booster R ◄── XR     C1 … C4 ◄── G1…G4 ◄── boosters 1…4 ◄── X1…X4
      │                      MR                                 M1 … M4
      └── tie switch ── VGN ─┴────────── gates of MR, M1…M4 ──────┘
                         │
                         └──► bias generator ──► VBP, VBN, VBC, VXT ──► rail follower ──► VS ──► five boosters
 EN ──► power-down switches: open the tie, clamp VGN, GR, G1…G4, VBN, VBC to VSS and VBP, RG to VDD
```

## Results

Every figure below comes from one whole run, `signoff run signoff/fanout.toml`, on the schematic netlists (no layout is extracted yet), at the five corners tt, ss_cold, ss_hot, ff_hot and ff_cold. The worst value over the corners is given, with the corner where it occurs. The mismatch row is the sigma of 30 fixed-seed samples at tt.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Worst output error, 0.6 V to VDD - 0.3 V, typical | at most 1 % | 0.00075 % | tt | schematic |
| Worst output error, 0.6 V to VDD - 0.3 V | at most 1 % | 0.0015 % | ss_hot | schematic |
| Systematic output error at 0.9 V | at most 1 % | 0.00059 % | ss_hot | schematic |
| Output-to-output mismatch sigma | at most 1.0 % (stretch 0.5 %) | 0.43 % | tt | schematic |
| Output impedance, 0.6 V to VDD - 0.3 V | at least 300 MOhm | 1681 MOhm | ss_hot | schematic |
| Wake-up to 1 % of final current, 2 pF per output | at most 2 us | 0.73 us | ss_cold | schematic |
| Phase margin of every booster loop, 2 pF per output | at least 55 deg | 79.1 deg | ff_cold | schematic |
| Phase margin of the rail follower | at least 55 deg | 85.0 deg | ff_cold | schematic |
| Phase margin of the input loop | at least 55 deg | 76.9 deg | ss_cold | schematic |
| Overhead supply current | at most 60 uA | 36.8 uA | tt | schematic |
| Powered-down supply current, outputs at 0.9 V | at most 200 nA | 4.1 nA | ff_hot | schematic |
| Model against transistors at 0.9 V | at most 0.5 % | not built | | |
| Model's worst output error | at most 1 % | not built | | |

The project adds its own rows to the same run: device headroom with the outputs at the 0.6 V floor, an output left open and another shorted to VSS, and a supply ramp with EN tied high. All of them are met on the schematic, and `build/signoff/fanout/spec/table.md` lists them after each run. Items that are not built or not met stand in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | |
| VSS | ground | 0 V | |
| IN | current input | 10 uA into the pin, which sits at VGS of the mirror (0.65 V to 0.74 V) | reference from a PMOS current source on VDD |
| EN | static input | CMOS levels of VDD | high: on. Low: powered down, with IN released |
| OUT1 to OUT4 | current sinks | 0.6 V to VDD - 0.3 V | 10 uA each |

## Getting started

On a fresh machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem and `signoff` on the PATH, two commands do everything. `make check` installs the Python packages that the tests import.

```
make sim      # netlist the cells and run the macro at the typical corner
make check    # netlist, run the tests and run signoff on every configuration
```

`make sim` prints the transfer, wake-up and supply figures at tt. `make check` is what CI runs (`.ci/run`), and it took 20 s on a clean clone with eight cores.

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. While you design, `signoff sim signoff/fanout.toml BENCH --corner CORNER` runs one bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf cells (`fanout_array`, `fanout_boost`, `fanout_bias`, `fanout_pd`) with their symbols |
| `spice/fanout.spice` | the two levels above them, `fanout_core` with every loop open at a port pair and `fanout` with the loops closed, and the estimated wire loads |
| `benches/` | the testbenches, plain ngspice decks, and their fixtures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the benches' measurements, with their stand-in netlists in `tests/cases/` |
| `doc/` | the design review table and the notes on design failures |
| `runs/` | records of design choices made from exploratory runs |
