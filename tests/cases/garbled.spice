* Stand-in with a truncated element line

.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4
Vsense IN DR 0
Rdiode DR
.ends

.subckt fanout_core VDD VSS DR TIE EN OUT1 OUT2 OUT3 OUT4 BR B1 B2 B3 B4 GR G1 G2 G3 G4 RA RG VS
Rdiode DR
.ends
