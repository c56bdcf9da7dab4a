Cascode candidates above the fan-out mirror device, Rout at the top of the output range
.param vdd=1.8

* amplifier gain on each cascode gate, 80 dB
.param gain=1e4

* set the mirror gate for 10 uA with the drain at 250 mV
Iset 0 dset 10u
Xset dset gate 0 0 sky130_fd_pr__nfet_01v8 L=20 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Bset gate 0 V = {vdd/2}*(1 + tanh({gain}*(V(dset) - 0.25)/{vdd/2}))

* hold the mirror drain at 250 mV from the cascode gate
* The amplifier swings from 0 V to VDD, as a booster does, and is bounded with tanh so that the sweep
* stays solvable below the knee, where the cascode leaves saturation and the loop opens.
.subckt held_mirror x cg gate
Xmirror x gate 0 0 sky130_fd_pr__nfet_01v8 L=20 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Bamp cg 0 V = {vdd/2}*(1 + tanh({gain}*(0.25 - V(x))/{vdd/2}))
.ends

* sweep every output from one source, each through its own meter
Vout held 0 1.68

* thin oxide
Xhold_thin_w4_l1 x_thin_w4_l1 cg_thin_w4_l1 gate held_mirror
Xthin_w4_l1 d_thin_w4_l1 cg_thin_w4_l1 x_thin_w4_l1 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vm_thin_w4_l1 held d_thin_w4_l1 0

Xhold_thin_w8_l2 x_thin_w8_l2 cg_thin_w8_l2 gate held_mirror
Xthin_w8_l2 d_thin_w8_l2 cg_thin_w8_l2 x_thin_w8_l2 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vm_thin_w8_l2 held d_thin_w8_l2 0

Xhold_thin_w2_l0p5 x_thin_w2_l0p5 cg_thin_w2_l0p5 gate held_mirror
Xthin_w2_l0p5 d_thin_w2_l0p5 cg_thin_w2_l0p5 x_thin_w2_l0p5 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vm_thin_w2_l0p5 held d_thin_w2_l0p5 0

* low threshold
Xhold_lvt_w4_l1 x_lvt_w4_l1 cg_lvt_w4_l1 gate held_mirror
Xlvt_w4_l1 d_lvt_w4_l1 cg_lvt_w4_l1 x_lvt_w4_l1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vm_lvt_w4_l1 held d_lvt_w4_l1 0

* thick oxide
Xhold_thick_w4_l1 x_thick_w4_l1 cg_thick_w4_l1 gate held_mirror
Xthick_w4_l1 d_thick_w4_l1 cg_thick_w4_l1 x_thick_w4_l1 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vm_thick_w4_l1 held d_thick_w4_l1 0

Xhold_thick_w10_l0p5 x_thick_w10_l0p5 cg_thick_w10_l0p5 gate held_mirror
Xthick_w10_l0p5 d_thick_w10_l0p5 cg_thick_w10_l0p5 x_thick_w10_l0p5 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vm_thick_w10_l0p5 held d_thick_w10_l0p5 0
.dc Vout 0.5 1.8 0.01

.control
run

* Rout and the cascode gate at 1.68 V, from the slope of each output current
foreach name thin_w4_l1 thin_w8_l2 thin_w2_l0p5 lvt_w4_l1 thick_w4_l1 thick_w10_l0p5
  let slope = deriv(i(vm_{$name}))
  meas dc slope_{$name} find slope at=1.68
  meas dc gate_{$name}_v find v(cg_{$name}) at=1.68
  let {$name}_mohm = 1e-6/slope_{$name}
end
print thin_w4_l1_mohm thin_w8_l2_mohm thin_w2_l0p5_mohm lvt_w4_l1_mohm thick_w4_l1_mohm thick_w10_l0p5_mohm
.endc
.end
