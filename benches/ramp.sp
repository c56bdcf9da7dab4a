Bias fan-out supply ramp with EN tied high
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
.param ramp=10u
.csparam ramp={ramp}
.param tstep=5n
.csparam tstep={tstep}

* supply rising from 0 V, reference on the same rail
Vsupply vdd 0 pwl(0 0 {ramp} {vdd})
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable tied high through a kit inverter
Xinv 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

Xdut vdd 0 in en out1 out2 out3 out4 fanout

* next stages
Xload1 vdd load1 bench_load
Xload2 vdd load2 bench_load
Xload3 vdd load3 bench_load
Xload4 vdd load4 bench_load
Vm1 load1 out1 0
Vm2 load2 out2 0
Vm3 load3 out3 0
Vm4 load4 out4 0

* gear integration, because the trapezoidal rule rings on the 1 % band
.options method=gear

.control
* run 20 us past the end of the ramp, with a step that follows the ramp up to twice tstep
* A coarser step moved the peak of a 100 us ramp by 4 % when it was halved.
let stop = ramp + 20u
let stretch = 1 + ramp/20u
let step = tstep*0.5*(stretch + 2 - abs(stretch - 2))
tran $&step $&stop

* settled values over the last 2 us
let from = stop - 2u
meas tran final1 avg i(vm1) from=$&from to=$&stop
meas tran final2 avg i(vm2) from=$&from to=$&stop
meas tran final3 avg i(vm3) from=$&from to=$&stop
meas tran final4 avg i(vm4) from=$&from to=$&stop
meas tran final_in avg i(vin) from=$&from to=$&stop

* error against the reference at the end of the run
let e1 = abs(final1/final_in - 1)
let e2 = abs(final2/final_in - 1)
let e3 = abs(final3/final_in - 1)
let e4 = abs(final4/final_in - 1)
let pair12 = 0.5*(e1 + e2 + abs(e1 - e2))
let pair34 = 0.5*(e3 + e4 + abs(e3 - e4))
let error_pct = 100*0.5*(pair12 + pair34 + abs(pair12 - pair34))

* time from the start of the ramp until every output stays within 1%
let away1 = abs(i(vm1)/final1 - 1)
let away2 = abs(i(vm2)/final2 - 1)
let away3 = abs(i(vm3)/final3 - 1)
let away4 = abs(i(vm4)/final4 - 1)
meas tran last1 when away1=0.01 cross=last
meas tran last2 when away2=0.01 cross=last
meas tran last3 when away3=0.01 cross=last
meas tran last4 when away4=0.01 cross=last
let pair12 = 0.5*(last1 + last2 + abs(last1 - last2))
let pair34 = 0.5*(last3 + last4 + abs(last3 - last4))
let settle_us = 1e6*0.5*(pair12 + pair34 + abs(pair12 - pair34))

* highest current of any output over the whole run
let peak12 = 0.5*(vecmax(i(vm1)) + vecmax(i(vm2)) + abs(vecmax(i(vm1)) - vecmax(i(vm2))))
let peak34 = 0.5*(vecmax(i(vm3)) + vecmax(i(vm4)) + abs(vecmax(i(vm3)) - vecmax(i(vm4))))
let peak_out_ua = 1e6*0.5*(peak12 + peak34 + abs(peak12 - peak34))
print error_pct settle_us peak_out_ua final1

* highest mirror drain less VDD, from the time VDD passes 0.2 V, while every device is still off
let counted = v(vdd) ge 0.2
let over_r = vecmax((v(xdut.xcore.xr) - v(vdd))*counted - (1 - counted))
let over1 = vecmax((v(xdut.xcore.x1) - v(vdd))*counted - (1 - counted))
let over2 = vecmax((v(xdut.xcore.x2) - v(vdd))*counted - (1 - counted))
let over3 = vecmax((v(xdut.xcore.x3) - v(vdd))*counted - (1 - counted))
let over4 = vecmax((v(xdut.xcore.x4) - v(vdd))*counted - (1 - counted))
let over12 = 0.5*(over1 + over2 + abs(over1 - over2))
let over34 = 0.5*(over3 + over4 + abs(over3 - over4))
let outputs = 0.5*(over12 + over34 + abs(over12 - over34))
let x_over_vdd_mv = 1e3*0.5*(outputs + over_r + abs(outputs - over_r))
print x_over_vdd_mv
.endc
.end
