# Cascode choice at the top of the output range

Each output of the macro is a mirror device (nfet_01v8, W=40, L=20, nf=4) under a cascode whose gate is driven by a booster that holds the mirror drain near 250 mV. The cascode sees its largest drain voltage at the top of the output range, so the candidates are compared there, at 1.68 V.

## How the figures are made

The deck `benches/cascode.sp` places each candidate above its own mirror device. A bench-side amplifier with 80 dB of gain drives the cascode gate and holds the mirror drain at 250 mV. Like a booster, it swings only from 0 V to VDD. A reference device of the same size, with its drain also held at 250 mV, sets the mirror gate for exactly 10 uA. The output is swept from 0.5 V to 1.8 V in 10 mV steps, and Rout is the inverse of the slope of the output current at 1.68 V. The deck also prints the cascode gate voltage at 1.68 V, which the booster must reach.

You can make the figures again from the project's root with this command:

```
signoff sim runs/crossings.toml cascode --corner ff_cold,ss_hot -j 2 --out build/crossings/cascode
```

## Results

| Cascode | Rout, ff_cold | Rout, ss_hot | Gate, ff_cold | Gate, ss_hot |
|---|---|---|---|---|
| nfet_01v8, W=4, L=1 | 397 MOhm | 632 MOhm | 1.03 V | 1.01 V |
| nfet_01v8, W=8, L=2 | 348 MOhm | 549 MOhm | 1.01 V | 0.97 V |
| nfet_01v8, W=2, L=0.5 | 466 MOhm | 738 MOhm | 1.07 V | 1.05 V |
| nfet_01v8_lvt, W=4, L=1 | 779 MOhm | 1480 MOhm | 0.89 V | 0.88 V |
| nfet_g5v0d10v5, W=4, L=1 | 345 GOhm | 61 GOhm | 1.34 V | 1.31 V |
| nfet_g5v0d10v5, W=10, L=0.5 | 70 GOhm | 14 GOhm | 1.14 V | 1.09 V |

These figures were made again after the mirror device grew from W=24, L=8 to W=40, L=20. The thin-oxide candidates barely moved, because their substrate current sets them, and the thick-oxide ones fell by a factor of 1.2 to 6. The deck holds every mirror drain at 250 mV, which is close to the new mirror's VDSAT (144 mV to 228 mV), so the mirror's own output resistance, which the regulated cascode multiplies, is lower there. In the macro X sits near 1.6 VDSAT. The earlier record, whose deck was not kept, ran the mirror at 7.1 uA and is replaced by this table.

## Choice

In the thin-oxide candidates almost all of the output conductance is substrate current from impact ionisation. It flows from drain to bulk and bypasses the booster, so more amplifier gain does not raise it. At ff_cold these devices give 348 MOhm to 467 MOhm and the low-threshold device 780 MOhm, too close to the 300 MOhm limit before the booster's own gain shortfall is counted. The thick-oxide devices show no such loss, and their figures are set by the amplifier gain, so the real booster gives less.

Of the two thick-oxide candidates, W=10, L=0.5 needs about 0.2 V less on its gate. That matters at ss_hot, where the booster load keeps only 152 mV above its VDSAT (row headroom_booster), less than the extra gate voltage that W=4, L=1 would need. The design therefore uses nfet_g5v0d10v5 with W=10, L=0.5.

The whole macro with the extracted array confirms the choice at the five locked corners. Its least output impedance is 1639 MOhm, at ss_hot, from this command:

```
signoff sim runs/crossings.toml rout --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3 --out build/crossings/rout/locked
```

The booster load margin comes from `signoff sim signoff/fanout.toml headroom --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3`.
