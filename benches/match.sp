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

* hold the reference-absent sense low for the first operating point, then release it
* The DC equations also balance with the run logic's gates near their trip points and every output
* off, and at ff_cold gmin stepping landed there for one mismatch sample. A current drawn from RQ
* leaves only the running state, and a sweep of it down to zero carries that state to the macro's
* own operating point, which the last point holds.
Ihold xdut.xcore.xpd.rq 0 dc 0
.dc Ihold 10u 0 -10u

.control
run
let last = length(i(vin)) - 1
let i1 = i(vm1)[$&last]
let i2 = i(vm2)[$&last]
let i3 = i(vm3)[$&last]
let i4 = i(vm4)[$&last]
let iin = i(vin)[$&last]

* every pair of outputs, against their mean
let d12_pct = 100*(i1 - i2)/(0.5*(i1 + i2))
let d13_pct = 100*(i1 - i3)/(0.5*(i1 + i3))
let d14_pct = 100*(i1 - i4)/(0.5*(i1 + i4))
let d23_pct = 100*(i2 - i3)/(0.5*(i2 + i3))
let d24_pct = 100*(i2 - i4)/(0.5*(i2 + i4))
let d34_pct = 100*(i3 - i4)/(0.5*(i3 + i4))

* each output against the reference
let gain1_pct = 100*(i1/iin - 1)
let gain2_pct = 100*(i2/iin - 1)
let gain3_pct = 100*(i3/iin - 1)
let gain4_pct = 100*(i4/iin - 1)
print d12_pct d13_pct d14_pct d23_pct d24_pct d34_pct
print gain1_pct gain2_pct gain3_pct gain4_pct
.endc
.end
