Bias fan-out matching, one mismatch sample at 0.9 V
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable from a kit inverter
Vdrive drive 0 0
Xinv drive 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

Xdut vdd 0 in en out1 out2 out3 out4 fanout

* outputs held at 0.9 V
Vout held 0 0.9
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

.control
op

* every pair of outputs, against their mean
let d12_pct = 100*(i(vm1) - i(vm2))/(0.5*(i(vm1) + i(vm2)))
let d13_pct = 100*(i(vm1) - i(vm3))/(0.5*(i(vm1) + i(vm3)))
let d14_pct = 100*(i(vm1) - i(vm4))/(0.5*(i(vm1) + i(vm4)))
let d23_pct = 100*(i(vm2) - i(vm3))/(0.5*(i(vm2) + i(vm3)))
let d24_pct = 100*(i(vm2) - i(vm4))/(0.5*(i(vm2) + i(vm4)))
let d34_pct = 100*(i(vm3) - i(vm4))/(0.5*(i(vm3) + i(vm4)))

* each output against the reference
let gain1_pct = 100*(i(vm1)/i(vin) - 1)
let gain2_pct = 100*(i(vm2)/i(vin) - 1)
let gain3_pct = 100*(i(vm3)/i(vin) - 1)
let gain4_pct = 100*(i(vm4)/i(vin) - 1)
print d12_pct d13_pct d14_pct d23_pct d24_pct d34_pct
print gain1_pct gain2_pct gain3_pct gain4_pct
.endc
.end
