* Wake-up stand-in with exponential settling

* mirror gate, rising from below its final value with an optional bump
.subckt core ON FAST SLOW VSS
Rg ON G 1k
Cg G VSS {tau_gate/1000}
Bvgn VGN VSS V = {gate_final} - {gate_gap}*(1 - V(G)) + {gate_bump}*(V(FAST) - V(SLOW))
.ends

.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4

* switch on where EN crosses half the supply
Bon ON VSS V = 0.5*(1 + tanh((V(EN, VSS) - 0.5*V(VDD, VSS))/10m))

* settle each output with its own time constant
Rs1 ON S1 1k
Cs1 S1 VSS {tau1/1000}
Rs2 ON S2 1k
Cs2 S2 VSS {tau2/1000}
Rs3 ON S3 1k
Cs3 S3 VSS {tau3/1000}
Rs4 ON S4 1k
Cs4 S4 VSS {tau4/1000}

* shared overshoot, the difference of a fast and a slow lag
Rfast ON FAST 1k
Cfast FAST VSS {bump_fast/1000}
Rslow ON SLOW 1k
Cslow SLOW VSS {bump_slow/1000}

* mirror gate inside the core, as the bench probes it
Xcore ON FAST SLOW VSS core

* source rail, lifted by the shared overshoot and pulled down by a dip centred on output 1's settling
Bvs VS VSS V = {vs_rest} + {vs_bump}*(V(FAST) - V(SLOW)) - 4*{vs_dip}*V(S1)*(1 - V(S1))

* hold the pin at its final voltage plus the overshoot
Vsense IN PIN 0
Bpin PIN VSS V = {pin_v} + {pin_bump}*(V(FAST) - V(SLOW))

* sink the reference times the settling and overshoot
Bsink1 OUT1 VSS I = {gain}*i(Vsense)*(V(S1) + {over1}*(V(FAST) - V(SLOW)))
Bsink2 OUT2 VSS I = {gain}*i(Vsense)*(V(S2) + {over2}*(V(FAST) - V(SLOW)))
Bsink3 OUT3 VSS I = {gain}*i(Vsense)*(V(S3) + {over3}*(V(FAST) - V(SLOW)))
Bsink4 OUT4 VSS I = {gain}*i(Vsense)*(V(S4) + {over4}*(V(FAST) - V(SLOW)))
.ends
