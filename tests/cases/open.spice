* Stand-in with every output left open

.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4
Vsense IN DR 0
Rdiode DR VSS 50k
.ends
