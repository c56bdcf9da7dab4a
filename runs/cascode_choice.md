# Cascode choice at the top of the output range

The cascode device was chosen from one comparison run made before the cells were drawn. That deck was an exploratory one and is not kept in the project. Each candidate cascode sat above a mirror device of the final size (nfet_01v8, W=24, L=8) whose drain was held at 250 mV by an ideal amplifier on the cascode gate, so only the cascode and the mirror limited the output impedance. The mirror gate was set for about 7.1 uA, the output was swept from 0.5 V to 1.8 V, and Rout was taken from the derivative of the output current.

| Cascode | Rout at 1.68 V, ff, -40 C | Rout at 1.68 V, ss, 105 C |
|---|---|---|
| nfet_01v8, W=4, L=1 | 492 MOhm | 730 MOhm |
| nfet_01v8, W=8, L=2 | 438 MOhm | 647 MOhm |
| nfet_01v8, W=2, L=0.5 | 573 MOhm | 839 MOhm |
| nfet_01v8_lvt, W=4, L=1 | 932 MOhm | 1618 MOhm |
| nfet_g5v0d10v5, W=4, L=1 | 334 GOhm | 164 GOhm |

The substrate current from impact ionisation grows in proportion to the channel current, so at 10 uA the thin-oxide figures fall by a further factor of about 0.7, to between 300 and 650 MOhm at ff, -40 C. That is too close to the 300 MOhm limit. The thick-oxide device shows no such loss.

A second run of the same kind gave the gate-source voltage of thick-oxide candidates at 10 uA with their source at 0.3 V. At ss, -40 C a W=10, L=0.5 device needs 1.03 V and a W=8, L=1 device 1.13 V. With X near 270 mV the booster output must then reach 1.30 V, which leaves its load 320 mV at VDD = 1.62 V. The design uses nfet_g5v0d10v5 with W=10, L=0.5. The whole macro confirms the choice at every corner in `signoff run signoff/fanout.toml`: rout is 1681 MOhm at worst (ss_hot), and the booster load keeps 135 mV above its VDSAT (row headroom_booster).
