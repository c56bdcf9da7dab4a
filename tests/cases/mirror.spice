* Ideal mirror stand-in

.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4
Xcore VDD VSS IN EN OUT1 OUT2 OUT3 OUT4 mirror_core
.ends

.subckt mirror_core VDD VSS IN EN OUT1 OUT2 OUT3 OUT4

* the power-down cell's sense node, which the match bench holds for its first operating point
Xpd VSS sense_node

* sense the reference current
Vsense IN DR 0
Rdiode DR VSS {diode_ohm}

* sink a fixed multiple of the reference at each output
Vc1 OUT1 X1 0
Vc2 OUT2 X2 0
Vc3 OUT3 X3 0
Vc4 OUT4 X4 0
Bsink1 X1 VSS I = {gain1}*i(Vsense)*tanh(V(X1, VSS)/10m)
Bsink2 X2 VSS I = {gain2}*i(Vsense)*tanh(V(X2, VSS)/10m)
Bsink3 X3 VSS I = {gain3}*i(Vsense)*tanh(V(X3, VSS)/10m)
Bsink4 X4 VSS I = {gain4}*i(Vsense)*tanh(V(X4, VSS)/10m)
Rout1 X1 VSS {rout1}
Rout2 X2 VSS {rout2}
Rout3 X3 VSS {rout3}
Rout4 X4 VSS {rout4}
.ends

.subckt sense_node VSS
Rrq RQ VSS 100k
.ends
