Bias fan-out supply current, enabled and then powered down, outputs held at 0.9 V
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
.param tstep=5n

* supply, with the macro's own pin measured apart from the reference
Vsupply vdd 0 {vdd}
Vpin vdd vdd_macro 0
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable from a kit inverter, falling at 5 us
Vdrive drive 0 pwl(0 0 5u 0 5.0001u {vdd})
Xinv drive 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

Xdut vdd_macro 0 in en out1 out2 out3 out4 fanout

* outputs held at 0.9 V
Vout held 0 0.9
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

.options method=gear
.tran {tstep} 25u

.control
run
meas tran iq avg i(vpin) from=4u to=5u
meas tran ipd_pin avg i(vpin) from=24u to=25u
meas tran ipd_in avg i(vin) from=24u to=25u
meas tran iout_pd avg i(vm1) from=24u to=25u
let iq_ua = 1e6*iq
let ipd_na = 1e9*(ipd_pin + ipd_in)
print iq_ua ipd_na ipd_pin ipd_in iout_pd
.endc
.end
