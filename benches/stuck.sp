Bias fan-out with output 1 open and output 2 shorted to VSS, outputs 3 and 4 swept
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

Xdut vdd 0 in en open out2 out3 out4 fanout

* output 1 left open, output 2 shorted, the others swept together
Rshort out2 0 1
Vout held 0 0.9
Vm3 held out3 0
Vm4 held out4 0

.dc Vout 0.6 {vdd-0.3} 0.02

.control
run
let e3 = abs(i(vm3)/i(vin) - 1)
let e4 = abs(i(vm4)/i(vin) - 1)
let worst = 0.5*(e3 + e4 + abs(e3 - e4))
let error_pct = 100*vecmax(worst)
meas dc vs_0v9 find v(xdut.vs) at=0.9
meas dc x3_0v9 find v(xdut.xcore.x3) at=0.9
print error_pct vs_0v9 x3_0v9
.endc
.end
