Fan-out array ratio, diode-connected reference, outputs at 0.9 V
.param vdd=1.8

* supply and reference into DR, tied to VGN
Vsupply vdd 0 {vdd}
Iref vdd source 10u
Vin source dr 0
Vtie dr vgn 0

* cascode gates from a diode-connected replica of a cascode on 0.3 V
* The replica tracks the cascode's VGS over the corners, so every mirror drain sits near 0.3 V,
* above the mirror's VDSAT and far enough below VGN to keep the reference cascode saturated.
Ibias vdd gate 10u
Xbias gate gate xset 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vxset xset 0 0.3

Xdut 0 vgn dr out1 out2 out3 out4 xr x1 x2 x3 x4 gate gate gate gate gate fanout_array

* outputs held at 0.9 V
Vout held 0 0.9
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

.control
op

* mirror drains, to show the operating point
let drains = v(xr) + v(x1) + v(x2) + v(x3) + v(x4)
echo "VGN $&v(vgn) V, mirror drains XR $&v(xr) X1 $&v(x1) X2 $&v(x2) X3 $&v(x3) X4 $&v(x4) V"

* worst output against the reference
* A vector that is missing leaves array_error_pct undefined, so no figure is printed.
let e1 = abs(i(vm1)/i(vin) - 1)
let e2 = abs(i(vm2)/i(vin) - 1)
let e3 = abs(i(vm3)/i(vin) - 1)
let e4 = abs(i(vm4)/i(vin) - 1)
let pair12 = 0.5*(e1 + e2 + abs(e1 - e2))
let pair34 = 0.5*(e3 + e4 + abs(e3 - e4))
let array_error_pct = 100*0.5*(pair12 + pair34 + abs(pair12 - pair34)) + 0*drains
print array_error_pct
.endc
.end
