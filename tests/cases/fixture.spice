* Bench fixture stand-ins

* reference, 10 uA with a soft limit near VDD
.subckt bench_reference VDD IN
Bset VDD IN I = 10u*tanh((V(VDD) - V(IN))/50m)
.ends

* reference switched on from ref_start to ref_stop, with 10 ns edges
.subckt bench_reference_timed VDD IN ref_start=0 ref_stop=1
Vwindow WINDOW 0 pwl({ref_start} 0 {ref_start+10n} 1 {ref_stop} 1 {ref_stop+10n} 0)
Bset VDD IN I = 10u*V(WINDOW)*tanh((V(VDD) - V(IN))/50m)
.ends

* next stage
.subckt bench_load VDD OUT
Rload VDD OUT 20k
CL OUT 0 2p
.ends

* kit inverter
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
By Y VGND V = V(VPWR, VGND)*0.5*(1 - tanh((V(A, VGND) - 0.5*V(VPWR, VGND))/10m))
.ends

* kit input device, a fixed resistance in place of the loop bench's replica of booster 1's input
.subckt sky130_fd_pr__pfet_01v8_lvt D G S B L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Rds D S 1meg
.ends
