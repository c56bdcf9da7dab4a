* Testbench fixtures

* reference source, a PMOS mirror with real compliance
.subckt bench_reference VDD IN
Iset bias 0 10u
XPD bias bias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO IN bias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* next stage, a PMOS diode from VDD
.subckt bench_load VDD OUT
XPL OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CL OUT 0 2p
.ends

* reference source switched on from ref_start to ref_stop, with 10 ns edges
.subckt bench_reference_timed VDD IN ref_start=0 ref_stop=1
Iset bias 0 pwl({ref_start} 0 {ref_start+10n} 10u {ref_stop} 10u {ref_stop+10n} 0)
XPD bias bias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO IN bias VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
