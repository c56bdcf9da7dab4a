Fan-out array with its mirror drains and cascode gates set by the bench
* Fields in braces are filled in by the model bench before the run.

* mirror at the booster's drain level, cascodes off with no drain-source voltage
Vgn_m gate_m 0 0.6
Vxr_m xr_m 0 {vx}
Vx1_m x1_m 0 {vx}
Vx2_m x2_m 0 {vx}
Vx3_m x3_m 0 {vx}
Vx4_m x4_m 0 {vx}
Xmirror 0 gate_m xr_m x1_m x2_m x3_m x4_m xr_m x1_m x2_m x3_m x4_m 0 0 0 0 0 fanout_array

* the same with the output drains raised and lowered, for the mirror's output resistance
* The step is taken on both sides of the drain level, because ro_m of these devices changes by
* about 1 % per mV there.
Vxr_d xr_d 0 {vx}
Vx1_d x1_d 0 {vx_raised}
Vx2_d x2_d 0 {vx_raised}
Vx3_d x3_d 0 {vx_raised}
Vx4_d x4_d 0 {vx_raised}
Xraised 0 gate_m xr_d x1_d x2_d x3_d x4_d xr_d x1_d x2_d x3_d x4_d 0 0 0 0 0 fanout_array
Vxr_l xr_l 0 {vx}
Vx1_l x1_l 0 {vx_lowered}
Vx2_l x2_l 0 {vx_lowered}
Vx3_l x3_l 0 {vx_lowered}
Vx4_l x4_l 0 {vx_lowered}
Xlowered 0 gate_m xr_l x1_l x2_l x3_l x4_l xr_l x1_l x2_l x3_l x4_l 0 0 0 0 0 fanout_array

* cascodes from sources held at the drain level, mirror off
Vg_c gate_c 0 1
Vout_c out_c 0 0.9
Vdr_c out_c dr_c 0
Vo1_c out_c o1_c 0
Vo2_c out_c o2_c 0
Vo3_c out_c o3_c 0
Vo4_c out_c o4_c 0
Vxr_c xr_c 0 {vx}
Vx1_c x1_c 0 {vx}
Vx2_c x2_c 0 {vx}
Vx3_c x3_c 0 {vx}
Vx4_c x4_c 0 {vx}
Xcascode 0 0 dr_c o1_c o2_c o3_c o4_c xr_c x1_c x2_c x3_c x4_c gate_c gate_c gate_c gate_c gate_c fanout_array

* the same with the sources raised, for the body effect
Vxr_b xr_b 0 {vx_raised}
Vx1_b x1_b 0 {vx_raised}
Vx2_b x2_b 0 {vx_raised}
Vx3_b x3_b 0 {vx_raised}
Vx4_b x4_b 0 {vx_raised}
Xbody 0 0 out_c out_c out_c out_c out_c xr_b x1_b x2_b x3_b x4_b gate_c gate_c gate_c gate_c gate_c fanout_array

.control
set wr_singlescale
set wr_vecnames

* Every analysis makes a plot of its own, so the gate levels are kept in the const plot.
setplot const
let cascode_gate = 0
let gate_level = 0

* sweep the mirror gate
dc Vgn_m {gate_low} {gate_high} {gate_step}
wrdata mirror.data i(vxr_m) i(vx1_m) i(vx2_m) i(vx3_m) i(vx4_m) i(vxr_d) i(vx1_d) i(vx2_d) i(vx3_d) i(vx4_d) i(vx1_l) i(vx2_l) i(vx3_l) i(vx4_l)

* find the cascode gate for the input current at 0.9 V
dc Vg_c {cascode_low} {cascode_high} {cascode_step}
meas dc gate_found when i(vx1_c)={iin}
let const.cascode_gate = gate_found

* sweep the cascode drain at gate levels around it, in mV
foreach offset {gate_offsets}
  let const.gate_level = const.cascode_gate + $offset/1000
  alter Vg_c dc = const.gate_level
  dc Vout_c {out_low} {out_high} {out_step}
  wrdata cascode_$offset i(vdr_c) i(vo1_c) i(vo2_c) i(vo3_c) i(vo4_c) i(vxr_c) i(vx1_c) i(vx2_c) i(vx3_c) i(vx4_c) i(vxr_b) i(vx1_b) i(vx2_b) i(vx3_b) i(vx4_b)
end
print const.cascode_gate
.endc
.end
