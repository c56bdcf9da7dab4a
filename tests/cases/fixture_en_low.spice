* Bench fixture stand-ins with EN held low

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

* kit inverter with its output stuck low
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Vlow Y VGND 0
.ends
