Bias fan-out headroom, device margins with the outputs at the 0.6 V floor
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

* outputs held at the floor of their range
Vout held 0 0.6
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

.control
op

* mirror device and cascode of output 1 and of the reference
let x_mv = 1e3*v(xdut.xcore.x1)
let vxt_mv = 1e3*v(xdut.xcore.vxt)
let vs_mv = 1e3*v(xdut.vs)
let mirror_margin_mv = 1e3*(v(xdut.xcore.x1) - @m.xdut.xcore.xarray.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let floor_margin_mv = 1e3*(0.6 - v(xdut.xcore.x1) - @m.xdut.xcore.xarray.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let reference_margin_mv = 1e3*(v(in) - v(xdut.xcore.xr) - @m.xdut.xcore.xarray.xcr.msky130_fd_pr__nfet_g5v0d10v5[vdsat])

* booster load under its output, rail follower replica and shunt
let booster_margin_mv = 1e3*(v(vdd) - v(xdut.g1) - @m.xdut.xcore.xboost1.xml.msky130_fd_pr__pfet_01v8[vdsat])
let replica_margin_mv = 1e3*(v(xdut.vs) - v(xdut.xcore.xbias.fr) - @m.xdut.xcore.xbias.xmir1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let shunt_margin_mv = 1e3*(v(vdd) - v(xdut.vs) - @m.xdut.xcore.xbias.xmsh.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print x_mv vxt_mv vs_mv mirror_margin_mv floor_margin_mv reference_margin_mv booster_margin_mv replica_margin_mv shunt_margin_mv
.endc
.end
