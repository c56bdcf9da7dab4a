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
