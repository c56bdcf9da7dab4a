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

* copy the booster and bias nodes for their replicas
* The drawn boosters and bias generator rename their devices too. Devices of one size on the same
* nodes (MS1 and MS2, MIR1 and MIR2, MSR1 to MSR4, MFR1 and MFR2, MLR1 and MLR2) share a replica.
Ecopy_vdd r_vdd 0 vdd 0 1
Ecopy_vs r_vs 0 xdut.vs 0 1
Ecopy_vbp r_vbp 0 xdut.xcore.vbp 0 1
Ecopy_vbn r_vbn 0 xdut.xcore.vbn 0 1
Ecopy_vbc r_vbc 0 xdut.xcore.vbc 0 1
Ecopy_vxt r_vxt 0 xdut.xcore.vxt 0 1
Ecopy_xd r_xd 0 xdut.xcore.xbias.xd 0 1
Ecopy_fr r_fr 0 xdut.xcore.xbias.fr 0 1
Ecopy_ra r_ra 0 xdut.rg 0 1
Ecopy_f1 r_f1 0 xdut.xcore.xboost1.f 0 1
Ecopy_fbr r_fbr 0 xdut.xcore.xboostr.f 0 1

* replicas of booster 1 and the reference booster, sized as in fanout_boost
Xrep_mi_b1 r_f1 r_x1 r_vs r_vs replica_pfet_lvt L=2 W=4
Xrep_ms_b1 r_f1 r_vbn 0 0 replica_nfet L=4 W=2
Xrep_mf_b1 r_g1 r_vbc r_f1 0 replica_nfet L=1 W=2
Xrep_ml_b1 r_g1 r_vbp r_vdd r_vdd replica_pfet L=2 W=4
Xrep_mi_br r_fbr r_xr r_vs r_vs replica_pfet_lvt L=2 W=4
Xrep_ms_br r_fbr r_vbn 0 0 replica_nfet L=4 W=2
Xrep_mf_br r_gr r_vbc r_fbr 0 replica_nfet L=1 W=2
Xrep_ml_br r_gr r_vbp r_vdd r_vdd replica_pfet L=2 W=4

* replicas of the bias generator, sized as in fanout_bias
Xrep_mb r_vbp r_vgn 0 0 replica_nfet L=10 W=4
Xrep_mpd r_vbp r_vbp r_vdd r_vdd replica_pfet L=2 W=4
Xrep_mpn r_vbn r_vbp r_vdd r_vdd replica_pfet L=2 W=4
Xrep_mnd r_vbn r_vbn 0 0 replica_nfet L=4 W=2
Xrep_mpc r_vbc r_vbp r_vdd r_vdd replica_pfet L=2 W=4
Xrep_mcd r_vbc r_vbc 0 0 replica_nfet L=6 W=0.42
Xrep_mpx r_xd r_vbp r_vdd r_vdd replica_pfet L=2 W=4
Xrep_mxd r_xd r_xd 0 0 replica_nfet L=20 W=1.2
Xrep_mxf r_vdd r_xd r_vxt 0 replica_nfet L=20 W=8
Xrep_mxs r_vxt r_vbn 0 0 replica_nfet L=4 W=2
Xrep_mir r_fr r_vxt r_vs r_vs replica_pfet_lvt L=2 W=4
Xrep_msr r_fr r_vbn 0 0 replica_nfet L=4 W=2
Xrep_mfr r_ra r_vbc r_fr 0 replica_nfet L=1 W=2
Xrep_mlr r_ra r_vbp r_vdd r_vdd replica_pfet L=2 W=4
Xrep_msh r_vs r_ra r_vdd r_vdd replica_pfet_lvt L=1 W=8

* one kit device of each kind, junctions as in the schematics
.subckt replica_nfet d g s b L=1 W=1
Xdevice d g s b sky130_fd_pr__nfet_01v8 L={L} W={W} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W + 0.29)} ps={2*(W + 0.29)} nrd={0.29/W} nrs={0.29/W} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt replica_pfet d g s b L=1 W=1
Xdevice d g s b sky130_fd_pr__pfet_01v8 L={L} W={W} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W + 0.29)} ps={2*(W + 0.29)} nrd={0.29/W} nrs={0.29/W} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt replica_pfet_lvt d g s b L=1 W=1
Xdevice d g s b sky130_fd_pr__pfet_01v8_lvt L={L} W={W} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W + 0.29)} ps={2*(W + 0.29)} nrd={0.29/W} nrs={0.29/W} sa=0 sb=0 sd=0 mult=1 m=1
.ends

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

* booster load under its output, rail follower replica and shunt, from the replicas
let booster_margin_mv = 1e3*(v(vdd) - v(xdut.g1) - @m.xrep_ml_b1.xdevice.msky130_fd_pr__pfet_01v8[vdsat])
let replica_margin_mv = 1e3*(v(xdut.vs) - v(xdut.xcore.xbias.fr) - @m.xrep_mir.xdevice.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let shunt_margin_mv = 1e3*(v(vdd) - v(xdut.vs) - @m.xrep_msh.xdevice.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* every device of booster 1 and of the reference booster
foreach name 1 r
  let f = v(xdut.xcore.xboost{$name}.f)
  let g = v(xdut.g{$name})
  let mi_b{$name}_margin_mv = 1e3*(v(xdut.vs) - f - @m.xrep_mi_b{$name}.xdevice.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let ms1_b{$name}_margin_mv = 1e3*(f - @m.xrep_ms_b{$name}.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
  let ms2_b{$name}_margin_mv = 1e3*(f - @m.xrep_ms_b{$name}.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
  let mf_b{$name}_margin_mv = 1e3*(g - f - @m.xrep_mf_b{$name}.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
  let ml_b{$name}_margin_mv = 1e3*(v(vdd) - g - @m.xrep_ml_b{$name}.xdevice.msky130_fd_pr__pfet_01v8[vdsat])
end

* bias split and its diodes
let vbp = v(xdut.xcore.vbp)
let vbn = v(xdut.xcore.vbn)
let vbc = v(xdut.xcore.vbc)
let xd = v(xdut.xcore.xbias.xd)
let mb_margin_mv = 1e3*(vbp - @m.xrep_mb.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
let mpd_margin_mv = 1e3*(v(vdd) - vbp - @m.xrep_mpd.xdevice.msky130_fd_pr__pfet_01v8[vdsat])
let mpn_margin_mv = 1e3*(v(vdd) - vbn - @m.xrep_mpn.xdevice.msky130_fd_pr__pfet_01v8[vdsat])
let mnd_margin_mv = 1e3*(vbn - @m.xrep_mnd.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
let mpc_margin_mv = 1e3*(v(vdd) - vbc - @m.xrep_mpc.xdevice.msky130_fd_pr__pfet_01v8[vdsat])
let mcd_margin_mv = 1e3*(vbc - @m.xrep_mcd.xdevice.msky130_fd_pr__nfet_01v8[vdsat])

* X target
let vxt = v(xdut.xcore.vxt)
let mpx_margin_mv = 1e3*(v(vdd) - xd - @m.xrep_mpx.xdevice.msky130_fd_pr__pfet_01v8[vdsat])
let mxd_margin_mv = 1e3*(xd - @m.xrep_mxd.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
let mxf_margin_mv = 1e3*(v(vdd) - vxt - @m.xrep_mxf.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
let mxs_margin_mv = 1e3*(vxt - @m.xrep_mxs.xdevice.msky130_fd_pr__nfet_01v8[vdsat])

* source-rail follower, RA and RG joined in the macro
let vs = v(xdut.vs)
let fr = v(xdut.xcore.xbias.fr)
let ra = v(xdut.rg)
foreach unit 1 2
  let mir{$unit}_margin_mv = 1e3*(vs - fr - @m.xrep_mir.xdevice.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mfr{$unit}_margin_mv = 1e3*(ra - fr - @m.xrep_mfr.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
  let mlr{$unit}_margin_mv = 1e3*(v(vdd) - ra - @m.xrep_mlr.xdevice.msky130_fd_pr__pfet_01v8[vdsat])
end
foreach unit 1 2 3 4
  let msr{$unit}_margin_mv = 1e3*(fr - @m.xrep_msr.xdevice.msky130_fd_pr__nfet_01v8[vdsat])
end
let msh_margin_mv = 1e3*(v(vdd) - vs - @m.xrep_msh.xdevice.msky130_fd_pr__pfet_01v8_lvt[vdsat])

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
