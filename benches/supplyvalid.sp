Bias fan-out power-down cell, supply-valid trip with EN tied to VDD
.include fixture.spice
.param vdd=1.8

* supply and enable on one node, every clamped net left to the cell
Vsupply vdd 0 pwl(0 0.3 100u 1.98 200u 0.3)
Rtie tie 0 1meg
Xdut vdd 0 vdd tie vgn gr g1 g2 g3 g4 vbn vbc vbp rg xk fanout_pd

* gear integration, because the trip is read on a slow transient
.options method=gear

.control
* sweep up and down slowly in one transient, so the state of the cell carries the hysteresis
tran 20n 200u
let valid = v(xdut.vok)/v(vdd)
meas tran up_at when valid=0.5 rise=last td=1u
meas tran down_at when valid=0.5 fall=last
let trip_rise_v = 0.3 + 1.68*up_at/100u
let trip_fall_v = 0.3 + 1.68*(200u - down_at)/100u
let hysteresis_mv = 1e3*(trip_rise_v - trip_fall_v)
print trip_rise_v trip_fall_v hysteresis_mv
.endc
.end
