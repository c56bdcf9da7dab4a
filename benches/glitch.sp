Bias fan-out with a 5 ns low pulse on EN while running, 2 pF and a PMOS diode on each output
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
.param pulse=5n

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable from a kit inverter, rising at 1 us and pulsed low at 11 us
Vdrive drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 11u 0 11.0001u {vdd} {11.0001u+pulse} {vdd} {11.0002u+pulse} 0)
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

.tran 2n 21.5u

.control
run

* source rail from the first wake-up through the pulse and after it
meas tran vs_least min v(xdut.vs) from=10u to=21.5u
let vs_over = v(xdut.vs) - v(vdd)
meas tran vs_most max vs_over from=10u to=21.5u
let vs_min_mv = 1e3*vs_least
let vs_over_vdd_mv = 1e3*vs_most

* output 1 after the pulse, and its error at the end
meas tran final1 avg i(vm1) from=21u to=21.5u
meas tran final_in avg i(vin) from=21u to=21.5u
meas tran peak1 max i(vm1) from=11u to=21.5u
let peak_out1_ua = 1e6*peak1
let error_pct = 100*abs(final1/final_in - 1)
print vs_min_mv vs_over_vdd_mv peak_out1_ua error_pct
.endc
.end
