* Supply current stand-in

.subckt fanout VDD VSS IN EN OUT1 OUT2 OUT3 OUT4

* switch on where EN crosses half the supply
Bon ON VSS V = 0.5*(1 + tanh((V(EN, VSS) - 0.5*V(VDD, VSS))/10m))

* draw the enabled or the powered-down current from VDD
Bsupply VDD VSS I = {iq}*V(ON) + {leak_vdd}*(1 - V(ON))

* load the reference when on and leak a fixed current when off
Vsense IN DR 0
Bdiode DR VSS I = V(ON)*V(DR, VSS)/50k + (1 - V(ON))*{leak_in}

* sink the reference only when on
Bsink1 OUT1 VSS I = V(ON)*i(Vsense)
Bsink2 OUT2 VSS I = V(ON)*i(Vsense)
Bsink3 OUT3 VSS I = V(ON)*i(Vsense)
Bsink4 OUT4 VSS I = V(ON)*i(Vsense)
.ends
