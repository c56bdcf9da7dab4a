Mirror device candidates, gm/ID and VDSAT at 10 uA, drain at 0.3 V
.param vdd=1.8

* each candidate: a diode at 10 uA sets the gate of a copy whose drain sits at the booster's level
.subckt candidate supply d w=1 l=1
Iset supply g 10u
Xdiode g g 0 0 sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
+ nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1 m=1
Vdrain d 0 0.3
Xcopy d g 0 0 sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
+ nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* supply for the bias currents
Vsupply supply 0 {vdd}

* the signed-off size, W=24 L=8, and the candidates
Xw24_l8 supply d_w24_l8 candidate w=24 l=8
Xw48_l16 supply d_w48_l16 candidate w=48 l=16
Xw32_l16 supply d_w32_l16 candidate w=32 l=16
Xw40_l20 supply d_w40_l20 candidate w=40 l=20
Xw30_l20 supply d_w30_l20 candidate w=30 l=20
Xw20_l20 supply d_w20_l20 candidate w=20 l=20

.control
op

* gm/ID, VDSAT and the output resistance as ID/gds
foreach name w24_l8 w48_l16 w32_l16 w40_l20 w30_l20 w20_l20
  let gm = @m.x{$name}.xcopy.msky130_fd_pr__nfet_01v8[gm]
  let id = @m.x{$name}.xcopy.msky130_fd_pr__nfet_01v8[id]
  let {$name}_gmid = gm/id
  let {$name}_vdsat_mv = 1e3*@m.x{$name}.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
  let {$name}_va_v = id/@m.x{$name}.xcopy.msky130_fd_pr__nfet_01v8[gds]
  print {$name}_gmid {$name}_vdsat_mv {$name}_va_v
end

* sigma of one output against IN, two devices' threshold mismatch through gm/ID
* The kit's threshold matching constant of nfet_01v8 is 3.356 mV um, the only mismatch term it draws.
let w24_l8_sigma_pct = 100*sqrt(2)*w24_l8_gmid*3.356e-3/sqrt(24*8)
let w48_l16_sigma_pct = 100*sqrt(2)*w48_l16_gmid*3.356e-3/sqrt(48*16)
let w32_l16_sigma_pct = 100*sqrt(2)*w32_l16_gmid*3.356e-3/sqrt(32*16)
let w40_l20_sigma_pct = 100*sqrt(2)*w40_l20_gmid*3.356e-3/sqrt(40*20)
let w30_l20_sigma_pct = 100*sqrt(2)*w30_l20_gmid*3.356e-3/sqrt(30*20)
let w20_l20_sigma_pct = 100*sqrt(2)*w20_l20_gmid*3.356e-3/sqrt(20*20)
print w24_l8_sigma_pct w48_l16_sigma_pct w32_l16_sigma_pct w40_l20_sigma_pct w30_l20_sigma_pct w20_l20_sigma_pct
.endc
.end
