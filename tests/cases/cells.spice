* Leaf-cell stand-ins for the cell benches, with the kit devices of their bias as resistors

* booster, its output a linear function of its input against the rail
.subckt fanout_boost VDD VSS VS X B VBN VBC VBP XK VGC
Eout B VSS value={boost_level - boost_gain*(V(X) - V(VS) + boost_vsg)}
.ends

* power-down cell, its supply current through one resistor to VSS and one to a clamped line
.subckt fanout_pd VDD VSS EN TIE VGN GR G1 G2 G3 G4 VBN VBC VBP RG XK VGC
Rleak VDD VSS {pd_leak}
Rclamp VDD G1 {pd_clamp}
Rxk VDD XK 1meg
.ends

* kit devices, drain to source through a fixed resistance
.subckt sky130_fd_pr__nfet_01v8 D G S B L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Rds D S 100k
.ends
.subckt sky130_fd_pr__pfet_01v8 D G S B L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Rds D S 100k
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 D G S B L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Rds D S 100k
.ends
