# Accuracy as drawn

Each output must lie within 1 % of IN at three sigma at every locked corner, untrimmed, on the extracted array with its length-of-diffusion stress. This record gives the sizing choice and the runs behind it. Every run below was made from the project's root, outside CI unless it names a row.

## Where the error comes from

The systematic error is below 0.005 % at every corner, so mismatch sets the accuracy. The kit draws one mismatch term for nfet_01v8, the threshold, with a matching constant of 3.356 mV um, and none for the current factor. The current of a mirror device then moves by gm/ID times its threshold offset, and each output against IN carries the offsets of its own device and of MR, so its sigma is about 1.41 gm/ID A_VT / sqrt(W L). The boosters add their input offsets through the mirror's drain conductance.

The signed-off mirror (W=24, L=8, 192 um2) gave 0.42 % to 0.45 % at tt from 200 samples and up to 0.57 % at the cold corners, where gm/ID is highest.

## Mirror device

`make sizes` runs `signoff sim runs/crossings.toml mirror_sizes --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 5` (deck `benches/mirror_sizes.sp`). Each candidate carries 10 uA with its drain at 0.3 V, and the deck prints gm/ID, VDSAT, ID/gds and the estimated sigma of one output against IN from the mirror devices alone.

| W / L (um) | Area (um2) | gm/ID at ss_cold (1/V) | VDSAT at ss_hot (mV) | Sigma, ss_cold | Sigma, tt | Sigma, ss_hot |
|---|---|---|---|---|---|---|
| 24 / 8 (signed off) | 192 | 13.68 | 190 | 0.468 % | 0.398 % | 0.340 % |
| 48 / 16 | 768 | 13.68 | 190 | 0.234 % | 0.199 % | 0.170 % |
| 32 / 16 | 512 | 11.46 | 228 | 0.240 % | 0.202 % | 0.172 % |
| 40 / 20 (chosen) | 800 | 11.47 | 228 | 0.192 % | 0.162 % | 0.138 % |
| 30 / 20 | 600 | 10.01 | 260 | 0.194 % | 0.161 % | 0.135 % |
| 20 / 20 | 400 | 8.15 | 314 | 0.193 % | 0.157 % | 0.125 % |

The cold corners set the size, because gm/ID is highest there. Below W/L of about 2 the lower gm/ID no longer pays, since VDSAT rises faster than sigma falls. At W/L=1.5 the VDSAT of 260 mV at ss_hot would push X so high that the cascode could no longer stay saturated at the 0.6 V floor with 50 mV to spare. W/L=2 at L=20 gives 0.19 % at the cold corners from the mirror, which leaves room for the boosters and for the spread of a 30-sample estimate within the 1 % three-sigma limit. L=20 is the longest length that the kit's nfet_01v8 model bins cover.

The X target generator in `fanout_bias` was rescaled with the mirror. Its diode MXD is W=1.2, L=20, the mirror's W/L divided by 33, and its follower MXF is at the mirror's density. X then sits near 1.6 VDSAT. In the last whole run (`signoff run signoff/fanout.toml`, extracted array) the mirror margin is 102 mV at least (ff_cold, limit 60 mV) and the cascode margin at the 0.6 V floor 125 mV at least (ss_hot, limit 50 mV).

## Booster input

The booster's input device stays at 8 um2 (pfet_01v8_lvt, W=4, L=2). The model bench fits its offset as 12.8 mV um at tt (`signoff sim signoff/fanout.toml model --corner tt`), about 4.5 mV, and ID/gds of the mirror at its drain level is 5.8 V at ss_hot and 14.6 V at ss_cold (`make sizes`). Two boosters act on each output against IN, so they add about 0.11 % at ss_hot and 0.04 % at ss_cold in quadrature, where the mirror gives 0.14 % and 0.19 %. The transistor samples below agree: the boosters take the measured sigma a little above the mirror-only estimate, and the cold corners still set the worst case. A larger input device would cost booster bandwidth for a gain that the limit does not need.

## Mismatch samples

`make mismatch` (`runs/mismatch.md`) runs 200 samples at tt and 100 at each other locked corner on the extracted array. The worst three-sigma error of one output against IN is 0.761 % at ff_cold (95 % interval 0.628 % to 0.921 %), and every sample at every corner has all four outputs within 1 % of IN. The pair sigma is 0.174 % at tt against 0.40 % before.

The rows accuracy_out1 to accuracy_out4 judge the first 30 of the same seeds at every locked corner in CI. In the last whole run the worst is -0.820 % (OUT3 at ff_cold).

## Stress as drawn

The stress bench (`benches/stress.sp`, row stress_shift) simulates every mirror finger with its drawn SA and SB, as the layout script writes them into `build/layout/fanout_array_fingers.spice`, against the same fingers without them. In the last whole run the worst output's shift of its ratio to MR is 7.1e-8 % (ss_cold), against a limit of 0.05 %. The arrangement cancels the stress by construction, so the shift is at the level of the solver's tolerance. A copy of the finger list with M3 and M4 moved to the diffusion ends, run once by hand, gave 0.27 % at tt.

## Extracted X nets

`signoff extract signoff/fanout_array.toml fanout_array` followed by `python3 scripts/xcaps.py`:

| Net | Extracted capacitance | Mirror drain area | Mirror drain perimeter | All junctions on the net |
|---|---|---|---|---|
| XR | 26.42 fF | 5.8 um2 | 41.16 um | 8.7 um2, 62.32 um |
| X1 | 27.07 fF | 5.8 um2 | 41.16 um | 8.7 um2, 62.32 um |
| X2 | 27.18 fF | 5.8 um2 | 41.16 um | 8.7 um2, 62.32 um |
| X3 | 27.17 fF | 5.8 um2 | 41.16 um | 8.7 um2, 62.32 um |
| X4 | 27.09 fF | 5.8 um2 | 41.16 um | 8.7 um2, 62.32 um |

XR is 0.7 fF lower than the others, because both of its drain tracks run within its own column.

## Wake-up with the larger gate

VGN now carries about 24 pF of mirror gate, and more while the mirror drains sit at 0 V during wake-up. On the reference alone the wake-up took 2.1 us to 2.5 us at the locked corners on the schematic. The charge aid in `fanout_pd` precharges 8.2 pF of MIM capacitance to VDD in power-down and shares it with VGN as the clamps let go. A shared charge lands in proportion to VDD and to the MIM capacitance, so its size is set by the crossing with the highest supply and the largest capacitors (ff, 1.98 V, -40 C, capacitors high), where 9.8 pF lifted VGN past its final value. The row wakeup_aid_margin holds VGN at least 20 mV below its final value while the aid shares.

In the last whole run the wake-up takes 1.34 us to 1.81 us (ff_hot), against the limit of 2 us and the design aim of 1.5 us, which the hot corners miss. The peak output current is 17.7 uA at most and the aid's margin 89 mV at least. At the eleven crossing corners (`make crossings`, `runs/crossings.md`) the wake-up takes up to 1.85 us (ff, 1.62 V, 105 C), the peak is 17.7 uA at most and the aid's margin 34.6 mV at least (ff, 1.98 V, -40 C, capacitors high).

The wake-up bench now integrates with gear. Its figures were run once with the time step halved from 2 ns to 1 ns, by running the deck that `signoff sim signoff/fanout.toml wakeup --corner tt,ss_cold,ff_hot` writes with `.tran 1n` in place of `.tran 2n`:

| Corner | time_us, 2 ns / 1 ns | peak_out_ua | vs_over_vdd_mv | aid_margin_mv |
|---|---|---|---|---|
| tt | 1.3364 / 1.3384 | 15.696 / 15.709 | 45.685 / 46.192 | 107.51 / 107.92 |
| ss_cold | 1.6717 / 1.6778 | 17.199 / 17.243 | 26.530 / 26.064 | 104.25 / 104.42 |
| ff_hot | 1.8093 / 1.8166 | 14.502 / 14.489 | 63.182 / 63.570 | 110.43 / 111.31 |

Every figure moves by less than 2 %.
