* Output impedance stand-in

.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4

* sense the reference current
Vsense IN DR 0
Rdiode DR VSS 50k

* conductance that peaks at bow_v, scaled per output
Bout1 OUT1 VSS I = {scale1}*cond(V(OUT1, VSS))
Bout2 OUT2 VSS I = {scale2}*cond(V(OUT2, VSS))
Bout3 OUT3 VSS I = {scale3}*cond(V(OUT3, VSS))
Bout4 OUT4 VSS I = {scale4}*cond(V(OUT4, VSS))
.ends

* current whose slope is base_s + bow_s*(bow_v^2 - (v - bow_v)^2)
.func cond(v) {base_s*v + bow_s*(bow_v*bow_v*v - ((v - bow_v)*(v - bow_v)*(v - bow_v) + bow_v*bow_v*bow_v)/3)}
