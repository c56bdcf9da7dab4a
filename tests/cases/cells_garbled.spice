* Leaf-cell stand-ins with a truncated element line

.subckt fanout_boost VDD VSS VS X B VBN VBC VBP XK VGC
Eout B
.ends

.subckt fanout_bias VDD VSS VGN VBP VBN VBC VXT VS RA RG
Rfollower VXT
.ends

.subckt fanout_pd VDD VSS EN TIE VGN GR G1 G2 G3 G4 VBN VBC VBP RG XK VGC
Rleak VDD
.ends
