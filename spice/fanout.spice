* Bias fan-out macro

* core with every loop open at a port pair, and the source rail brought out for its impedance
.subckt fanout_core VDD VSS DR TIE EN OUT1 OUT2 OUT3 OUT4 BR B1 B2 B3 B4 GR G1 G2 G3 G4 RA RG VS
Xarray VSS VGN DR OUT1 OUT2 OUT3 OUT4 XR X1 X2 X3 X4 GR G1 G2 G3 G4 fanout_array

* boosters
* Booster R's drain clamp is held off: CR keeps XR at IN, and in power-down the clamp would draw the reference.
XboostR VDD VSS VS XR BR VBN VBC VBP VSS VGC fanout_boost
Xboost1 VDD VSS VS X1 B1 VBN VBC VBP XK VGC fanout_boost
Xboost2 VDD VSS VS X2 B2 VBN VBC VBP XK VGC fanout_boost
Xboost3 VDD VSS VS X3 B3 VBN VBC VBP XK VGC fanout_boost
Xboost4 VDD VSS VS X4 B4 VBN VBC VBP XK VGC fanout_boost

* bias generator and power-down switches
Xbias VDD VSS VGN VBP VBN VBC VXT VS RA RG fanout_bias
Xpd VDD VSS EN TIE VGN GR G1 G2 G3 G4 VBN VBC VBP RG XK VGC fanout_pd

* estimated wire loads between cells, at 0.1 fF/um of metal
* The wiring inside every leaf cell comes from its extraction, so only the runs between cells stand here.
* gate line from the array to the tie and the bias mirror, 140 um
CwVGN VGN VSS 14f
* reference drain to the pin, 100 um
CwDR DR VSS 10f
* mirror drains to their boosters, 50 um each
CwXR XR VSS 5f
CwX1 X1 VSS 5f
CwX2 X2 VSS 5f
CwX3 X3 VSS 5f
CwX4 X4 VSS 5f
* booster outputs to the cascode gates, 50 um each
CwGR GR VSS 5f
CwG1 G1 VSS 5f
CwG2 G2 VSS 5f
CwG3 G3 VSS 5f
CwG4 G4 VSS 5f
* outputs to their pins, 100 um each
CwO1 OUT1 VSS 10f
CwO2 OUT2 VSS 10f
CwO3 OUT3 VSS 10f
CwO4 OUT4 VSS 10f
* bias lines along the booster row, 150 um each
CwVS VS VSS 15f
CwVBN VBN VSS 15f
CwVBC VBC VSS 15f
CwVBP VBP VSS 15f
* power-down lines, 150 um each
CwEN EN VSS 15f
.ends

* the macro, every loop closed
.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4
Xcore VDD VSS IN IN EN OUT1 OUT2 OUT3 OUT4 GR G1 G2 G3 G4 GR G1 G2 G3 G4 RG RG VS fanout_core
.ends
