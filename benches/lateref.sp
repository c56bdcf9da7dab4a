Bias fan-out with EN high before the reference starts, 2 pF and a PMOS diode on each output
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
* 1 ns: at 2 ns the ring after the aid's share reads up to 13 % short in time_us at ff_hot,
* against 1 % between 1 ns and 0.5 ns
.param tstep=1n
.csparam tstep={tstep}
.param ref_start=5u
.csparam ref_start={ref_start}
.param fine_lead=10u
.csparam fine_lead={fine_lead}

* supply, and a reference held off until ref_start
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference_timed ref_start={ref_start}
Vin source in 0
Cin in 0 1p

* enable tied high through a kit inverter
* EN is high at the operating point, so the run starts from the macro enabled for a long time with no reference.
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
* run 10.5 us past the reference start
* The macro rests in power-down until the reference starts, so only the last fine_lead of a longer wait
* runs at tstep. Until then nostepsizelimit lets ngspice take up to a fiftieth of the run in one step, and
* resuming without it restores the limit.
let stop = ref_start + 10.5u
let fine_from = ref_start - fine_lead
if fine_from > 0
  set nostepsizelimit
  stop when time > $&fine_from
end
tran $&tstep $&stop
if fine_from > 0
  delete all
  unset nostepsizelimit
  resume
end

* take the mirror drains against VDD
let over_r = vecmax(v(xdut.xcore.xr) - v(vdd))
let over1 = vecmax(v(xdut.xcore.x1) - v(vdd))
let over2 = vecmax(v(xdut.xcore.x2) - v(vdd))
let over3 = vecmax(v(xdut.xcore.x3) - v(vdd))
let over4 = vecmax(v(xdut.xcore.x4) - v(vdd))
let over12 = 0.5*(over1 + over2 + abs(over1 - over2))
let over34 = 0.5*(over3 + over4 + abs(over3 - over4))
let outputs = 0.5*(over12 + over34 + abs(over12 - over34))
let x_over_vdd_mv = 1e3*0.5*(outputs + over_r + abs(outputs - over_r))

* average each output over the last 0.5 us
let from = stop - 0.5u
meas tran final1 avg i(vm1) from=$&from to=$&stop
meas tran final2 avg i(vm2) from=$&from to=$&stop
meas tran final3 avg i(vm3) from=$&from to=$&stop
meas tran final4 avg i(vm4) from=$&from to=$&stop

* find the highest current once the reference starts
meas tran peak1 max i(vm1) from=$&ref_start
meas tran peak2 max i(vm2) from=$&ref_start
meas tran peak3 max i(vm3) from=$&ref_start
meas tran peak4 max i(vm4) from=$&ref_start
let peak12 = 0.5*(peak1 + peak2 + abs(peak1 - peak2))
let peak34 = 0.5*(peak3 + peak4 + abs(peak3 - peak4))
let peak_out_ua = 1e6*0.5*(peak12 + peak34 + abs(peak12 - peak34))

* find when every output stays within 1 %
* The figure is the last sample outside the band, so it reads up to one step early.
let started = time gt ref_start
let late1 = vecmax((abs(i(vm1)/final1 - 1) ge 0.01)*started*(time - ref_start))
let late2 = vecmax((abs(i(vm2)/final2 - 1) ge 0.01)*started*(time - ref_start))
let late3 = vecmax((abs(i(vm3)/final3 - 1) ge 0.01)*started*(time - ref_start))
let late4 = vecmax((abs(i(vm4)/final4 - 1) ge 0.01)*started*(time - ref_start))
let late12 = 0.5*(late1 + late2 + abs(late1 - late2))
let late34 = 0.5*(late3 + late4 + abs(late3 - late4))
let time_us = 1e6*0.5*(late12 + late34 + abs(late12 - late34))
print x_over_vdd_mv peak_out_ua time_us
.endc
.end
