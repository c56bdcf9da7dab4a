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

* copy the array's nodes for the replicas
* The extracted array renames its devices, so the array's margins are read from bench-side replicas of
* its schematic devices. The copies load none of the real nodes. A mismatch sample would draw the
* replicas apart from the real devices, so this bench is run without samples.
Ecopy_vgn r_vgn 0 xdut.xcore.vgn 0 1
Ecopy_x1 r_x1 0 xdut.xcore.x1 0 1
Ecopy_g1 r_g1 0 xdut.g1 0 1
Ecopy_out1 r_out1 0 out1 0 1
Ecopy_xr r_xr 0 xdut.xcore.xr 0 1
Ecopy_gr r_gr 0 xdut.gr 0 1
Ecopy_dr r_dr 0 in 0 1

* replicas of M1, C1, MR and CR, sized as in fanout_array
Xrep_m1 r_x1 r_vgn 0 0 sky130_fd_pr__nfet_01v8 L=20 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xrep_c1 r_out1 r_g1 r_x1 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xrep_mr r_xr r_vgn 0 0 sky130_fd_pr__nfet_01v8 L=20 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xrep_cr r_dr r_gr r_xr 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
op

* operating point
let x_mv = 1e3*v(xdut.xcore.x1)
let vxt_mv = 1e3*v(xdut.xcore.vxt)
let vs_mv = 1e3*v(xdut.vs)

* mirror device and cascode of output 1 and of the reference, from the replicas
let mirror_margin_mv = 1e3*(v(r_x1) - @m.xrep_m1.msky130_fd_pr__nfet_01v8[vdsat])
let floor_margin_mv = 1e3*(v(r_out1) - v(r_x1) - @m.xrep_c1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let reference_mirror_margin_mv = 1e3*(v(r_xr) - @m.xrep_mr.msky130_fd_pr__nfet_01v8[vdsat])
let reference_margin_mv = 1e3*(v(r_dr) - v(r_xr) - @m.xrep_cr.msky130_fd_pr__nfet_g5v0d10v5[vdsat])

* booster load under its output, rail follower replica and shunt
let booster_margin_mv = 1e3*(v(vdd) - v(xdut.g1) - @m.xdut.xcore.xboost1.xml.msky130_fd_pr__pfet_01v8[vdsat])
let replica_margin_mv = 1e3*(v(xdut.vs) - v(xdut.xcore.xbias.fr) - @m.xdut.xcore.xbias.xmir1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let shunt_margin_mv = 1e3*(v(vdd) - v(xdut.vs) - @m.xdut.xcore.xbias.xmsh.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* every device of booster 1 and of the reference booster
foreach name 1 r
  let f = v(xdut.xcore.xboost{$name}.f)
  let g = v(xdut.g{$name})
  let mi_b{$name}_margin_mv = 1e3*(v(xdut.vs) - f - @m.xdut.xcore.xboost{$name}.xmi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let ms1_b{$name}_margin_mv = 1e3*(f - @m.xdut.xcore.xboost{$name}.xms1.msky130_fd_pr__nfet_01v8[vdsat])
  let ms2_b{$name}_margin_mv = 1e3*(f - @m.xdut.xcore.xboost{$name}.xms2.msky130_fd_pr__nfet_01v8[vdsat])
  let mf_b{$name}_margin_mv = 1e3*(g - f - @m.xdut.xcore.xboost{$name}.xmf.msky130_fd_pr__nfet_01v8[vdsat])
  let ml_b{$name}_margin_mv = 1e3*(v(vdd) - g - @m.xdut.xcore.xboost{$name}.xml.msky130_fd_pr__pfet_01v8[vdsat])
end

* bias split and its diodes
let vbp = v(xdut.xcore.vbp)
let vbn = v(xdut.xcore.vbn)
let vbc = v(xdut.xcore.vbc)
let xd = v(xdut.xcore.xbias.xd)
let mb_margin_mv = 1e3*(vbp - @m.xdut.xcore.xbias.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let mpd_margin_mv = 1e3*(v(vdd) - vbp - @m.xdut.xcore.xbias.xmpd.msky130_fd_pr__pfet_01v8[vdsat])
let mpn_margin_mv = 1e3*(v(vdd) - vbn - @m.xdut.xcore.xbias.xmpn.msky130_fd_pr__pfet_01v8[vdsat])
let mnd_margin_mv = 1e3*(vbn - @m.xdut.xcore.xbias.xmnd.msky130_fd_pr__nfet_01v8[vdsat])
let mpc_margin_mv = 1e3*(v(vdd) - vbc - @m.xdut.xcore.xbias.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let mcd_margin_mv = 1e3*(vbc - @m.xdut.xcore.xbias.xmcd.msky130_fd_pr__nfet_01v8[vdsat])

* X target
let vxt = v(xdut.xcore.vxt)
let mpx_margin_mv = 1e3*(v(vdd) - xd - @m.xdut.xcore.xbias.xmpx.msky130_fd_pr__pfet_01v8[vdsat])
let mxd_margin_mv = 1e3*(xd - @m.xdut.xcore.xbias.xmxd.msky130_fd_pr__nfet_01v8[vdsat])
let mxf_margin_mv = 1e3*(v(vdd) - vxt - @m.xdut.xcore.xbias.xmxf.msky130_fd_pr__nfet_01v8[vdsat])
let mxs_margin_mv = 1e3*(vxt - @m.xdut.xcore.xbias.xmxs.msky130_fd_pr__nfet_01v8[vdsat])

* source-rail follower, RA and RG joined in the macro
let vs = v(xdut.vs)
let fr = v(xdut.xcore.xbias.fr)
let ra = v(xdut.rg)
foreach unit 1 2
  let mir{$unit}_margin_mv = 1e3*(vs - fr - @m.xdut.xcore.xbias.xmir{$unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mfr{$unit}_margin_mv = 1e3*(ra - fr - @m.xdut.xcore.xbias.xmfr{$unit}.msky130_fd_pr__nfet_01v8[vdsat])
  let mlr{$unit}_margin_mv = 1e3*(v(vdd) - ra - @m.xdut.xcore.xbias.xmlr{$unit}.msky130_fd_pr__pfet_01v8[vdsat])
end
foreach unit 1 2 3 4
  let msr{$unit}_margin_mv = 1e3*(fr - @m.xdut.xcore.xbias.xmsr{$unit}.msky130_fd_pr__nfet_01v8[vdsat])
end
let msh_margin_mv = 1e3*(v(vdd) - vs - @m.xdut.xcore.xbias.xmsh.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* least margin over the booster and bias devices
let bias_margin_mv = msh_margin_mv
foreach name mi_b1 ms1_b1 ms2_b1 mf_b1 ml_b1 mi_br ms1_br ms2_br mf_br ml_br mb mpd mpn mnd mpc mcd mpx mxd mxf mxs mir1 mir2 msr1 msr2 msr3 msr4 mfr1 mfr2 mlr1 mlr2
  let bias_margin_mv = 0.5*(bias_margin_mv + {$name}_margin_mv - abs(bias_margin_mv - {$name}_margin_mv))
end

* print every figure in one command, so that a run with a missing probe prints none
print x_mv vxt_mv vs_mv
+ mirror_margin_mv floor_margin_mv reference_mirror_margin_mv reference_margin_mv
+ booster_margin_mv replica_margin_mv shunt_margin_mv
+ mi_b1_margin_mv ms1_b1_margin_mv ms2_b1_margin_mv mf_b1_margin_mv ml_b1_margin_mv
+ mi_br_margin_mv ms1_br_margin_mv ms2_br_margin_mv mf_br_margin_mv ml_br_margin_mv
+ mb_margin_mv mpd_margin_mv mpn_margin_mv mnd_margin_mv mpc_margin_mv mcd_margin_mv
+ mpx_margin_mv mxd_margin_mv mxf_margin_mv mxs_margin_mv
+ mir1_margin_mv mir2_margin_mv msr1_margin_mv msr2_margin_mv msr3_margin_mv msr4_margin_mv
+ mfr1_margin_mv mfr2_margin_mv mlr1_margin_mv mlr2_margin_mv msh_margin_mv
+ bias_margin_mv
.endc
.end
