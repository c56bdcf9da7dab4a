Bias fan-out with a low pulse on EN while running, 2 pF and a PMOS diode on each output
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
.param pulse=5n
.csparam pulse={pulse}
.param pulse_at=11u
.csparam pulse_at={pulse_at}
.param tstep=2n
.csparam tstep={tstep}

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable from a kit inverter, rising at 1 us and pulsed low at pulse_at
Vdrive drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 {pulse_at} 0 {pulse_at+0.1n} {vdd} {pulse_at+0.1n+pulse} {vdd} {pulse_at+0.2n+pulse} 0)
Xinv drive 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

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
* run 10.5 us past the pulse
* The 2 ns step also caps the internal step, which holds the peak of a 1 ns spike to within a few percent.
let pulse_end = pulse_at + pulse
let stop = pulse_end + 10.5u
tran $&tstep $&stop

* take the source rail from 1 us before the pulse on
let rail_from = pulse_at - 1u
meas tran vs_least min v(xdut.vs) from=$&rail_from
let vs_over = v(xdut.vs) - v(vdd)
meas tran vs_most max vs_over from=$&rail_from
let vs_min_mv = 1e3*vs_least
let vs_over_vdd_mv = 1e3*vs_most

* average each output over the last 0.5 us
let from = stop - 0.5u
meas tran final1 avg i(vm1) from=$&from to=$&stop
meas tran final2 avg i(vm2) from=$&from to=$&stop
meas tran final3 avg i(vm3) from=$&from to=$&stop
meas tran final4 avg i(vm4) from=$&from to=$&stop
meas tran final_in avg i(vin) from=$&from to=$&stop

* take the worst error against IN
let e1 = abs(final1/final_in - 1)
let e2 = abs(final2/final_in - 1)
let e3 = abs(final3/final_in - 1)
let e4 = abs(final4/final_in - 1)
let error12 = 0.5*(e1 + e2 + abs(e1 - e2))
let error34 = 0.5*(e3 + e4 + abs(e3 - e4))
let error_pct = 100*0.5*(error12 + error34 + abs(error12 - error34))

* find the highest current once EN falls
meas tran peak1 max i(vm1) from=$&pulse_at
meas tran peak2 max i(vm2) from=$&pulse_at
meas tran peak3 max i(vm3) from=$&pulse_at
meas tran peak4 max i(vm4) from=$&pulse_at
let peak12 = 0.5*(peak1 + peak2 + abs(peak1 - peak2))
let peak34 = 0.5*(peak3 + peak4 + abs(peak3 - peak4))
let peak_out_ua = 1e6*0.5*(peak12 + peak34 + abs(peak12 - peak34))

* find when every output is back within 1 %
* A mask of the samples outside the band stands in for a crossing measure, because an output that never
* leaves the band must give 0. The figure is the last sample outside, so it reads up to one step early.
let after_pulse = time gt pulse_end
let late1 = vecmax((abs(i(vm1)/final1 - 1) ge 0.01)*after_pulse*(time - pulse_end))
let late2 = vecmax((abs(i(vm2)/final2 - 1) ge 0.01)*after_pulse*(time - pulse_end))
let late3 = vecmax((abs(i(vm3)/final3 - 1) ge 0.01)*after_pulse*(time - pulse_end))
let late4 = vecmax((abs(i(vm4)/final4 - 1) ge 0.01)*after_pulse*(time - pulse_end))
let late12 = 0.5*(late1 + late2 + abs(late1 - late2))
let late34 = 0.5*(late3 + late4 + abs(late3 - late4))
let recovery_us = 1e6*0.5*(late12 + late34 + abs(late12 - late34))
print vs_min_mv vs_over_vdd_mv error_pct peak_out_ua recovery_us
.endc
.end
