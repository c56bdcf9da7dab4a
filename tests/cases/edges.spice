* Edge-of-operation stand-in with scheduled spikes and drain pumps

* mirror drains, each a level plus its share of the pump
.subckt drains VSS PUMP
Bxr XR VSS V = {level_r} + {pump_r}*V(PUMP)
Bx1 X1 VSS V = {level1} + {pump1}*V(PUMP)
Bx2 X2 VSS V = {level2} + {pump2}*V(PUMP)
Bx3 X3 VSS V = {level3} + {pump3}*V(PUMP)
Bx4 X4 VSS V = {level4} + {pump4}*V(PUMP)
.ends

.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4

* switch on where EN crosses half the supply
Bon ON VSS V = 0.5*(1 + tanh((V(EN, VSS) - 0.5*V(VDD, VSS))/10m))

* hold the pin, and drive the outputs with the reference while on
Vsense IN PIN 0
Vpin PIN VSS {pin_v}
Bdrive DRIVE VSS V = V(ON)*i(Vsense)/10u

* settle each output with its own time constant
Rs1 DRIVE S1 1k
Cs1 S1 VSS {tau1/1000}
Rs2 DRIVE S2 1k
Cs2 S2 VSS {tau2/1000}
Rs3 DRIVE S3 1k
Cs3 S3 VSS {tau3/1000}
Rs4 DRIVE S4 1k
Cs4 S4 VSS {tau4/1000}

* place 1 ns triangles of unit height at scheduled times
* Each apex is a source breakpoint, so the simulator lands on it whatever its step.
Vearly EARLY VSS pwl(0 0 {early_at-0.5n} 0 {early_at} 1 {early_at+0.5n} 0)
Vlate LATE VSS pwl(0 0 {late_at-0.5n} 0 {late_at} 1 {late_at+0.5n} 0)
Vpump PUMP VSS pwl(0 0 {pump_at-0.5n} 0 {pump_at} 1 {pump_at+0.5n} 0)

* mirror drains inside the core, as the benches probe them
Xcore VSS PUMP drains

* hold the source rail
Vvs VS VSS {vs_rest}

* sink each output's share of the reference, plus its spikes
Bsink1 OUT1 VSS I = {gain1}*10u*V(S1) + {early1}*V(EARLY) + {late1}*V(LATE)
Bsink2 OUT2 VSS I = {gain2}*10u*V(S2) + {early2}*V(EARLY) + {late2}*V(LATE)
Bsink3 OUT3 VSS I = {gain3}*10u*V(S3) + {early3}*V(EARLY) + {late3}*V(LATE)
Bsink4 OUT4 VSS I = {gain4}*10u*V(S4) + {early4}*V(EARLY) + {late4}*V(LATE)
.ends
