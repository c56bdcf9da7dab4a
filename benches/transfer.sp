Bias fan-out transfer, outputs swept from 0.6 V to VDD - 0.3 V
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
.param en_level=1

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable from a kit inverter
Vdrive drive 0 0
* The driver's own supply sets the high level of EN, as a fraction of VDD.
Ven_supply en_supply 0 {en_level*vdd}
Xinv drive 0 0 en_supply en_supply en sky130_fd_sc_hd__inv_1

Xdut vdd 0 in en out1 out2 out3 out4 fanout

* outputs held by one swept source
Vout held 0 0.9
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

.dc Vout 0.6 {vdd-0.3} 0.02

.control
run

* write the curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata transfer.dat i(vm1) i(vm2) i(vm3) i(vm4) i(vin)

let e1 = abs(i(vm1)/i(vin) - 1)
let e2 = abs(i(vm2)/i(vin) - 1)
let e3 = abs(i(vm3)/i(vin) - 1)
let e4 = abs(i(vm4)/i(vin) - 1)
let pair12 = 0.5*(e1 + e2 + abs(e1 - e2))
let pair34 = 0.5*(e3 + e4 + abs(e3 - e4))
let worst = 0.5*(pair12 + pair34 + abs(pair12 - pair34))
let error_pct = 100*vecmax(worst)
meas dc worst_0v9 find worst at=0.9
let error_0v9_pct = 100*worst_0v9
meas dc iin_0v9 find i(vin) at=0.9
print error_pct error_0v9_pct iin_0v9
.endc
.end
