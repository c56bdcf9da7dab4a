v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded super-cascode booster} 0 -560 0 0 0.4 0.4 {}
T {8 um2 input for 0.2% pair sigma from offset} 200 -400 0 0 0.2 0.2 {}
T {two bias units, 4 uA tail} 200 -170 0 0 0.2 0.2 {}
T {fold cascode, 2 uA} 560 -300 0 0 0.2 0.2 {}
T {one bias unit, 2 uA load} 560 -470 0 0 0.2 0.2 {}
T {0.16 pF dominant pole, crossover 3x the input loop} 760 -230 0 0 0.2 0.2 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -450 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -420 0 0 {name=p3 lab=VS}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=X}
C {opin.sym} 0 -360 0 0 {name=p5 lab=B}
C {ipin.sym} 0 -330 0 0 {name=p6 lab=VBN}
C {ipin.sym} 0 -300 0 0 {name=p7 lab=VBC}
C {ipin.sym} 0 -270 0 0 {name=p8 lab=VBP}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=XK}
C {ipin.sym} 0 -210 0 0 {name=p10 lab=VGC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -360 0 0 {name=MI L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -390 0 1 {name=l1 sig_type=std_logic lab=VS}
C {lab_pin.sym} 140 -360 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 -360 0 1 {name=l3 sig_type=std_logic lab=VS}
C {lab_pin.sym} 180 -330 0 1 {name=l4 sig_type=std_logic lab=F}
C {sky130_fd_pr/nfet_01v8.sym} 160 -140 0 0 {name=MS1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -170 0 1 {name=l5 sig_type=std_logic lab=F}
C {lab_pin.sym} 140 -140 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 -140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -110 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -140 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -170 0 1 {name=l9 sig_type=std_logic lab=F}
C {lab_pin.sym} 300 -140 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 -140 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -110 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -270 0 0 {name=MF L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -300 0 1 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 -270 0 0 {name=l14 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 540 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -240 0 1 {name=l16 sig_type=std_logic lab=F}
C {sky130_fd_pr/pfet_01v8.sym} 520 -440 0 0 {name=ML L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -470 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -440 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -440 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -410 0 1 {name=l20 sig_type=std_logic lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -240 0 0 {name=CC W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 720 -210 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -440 0 0 {name=MK L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -410 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -440 0 0 {name=l24 sig_type=std_logic lab=XK}
C {lab_pin.sym} 940 -470 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 -440 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {drain clamp: holds X at VSS in power-down and while the aid shares, so the mirror gate's channel charge lifts no drain} 860 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -300 0 0 {name=MC L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 900 -300 0 0 {name=l28 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 -300 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -270 0 1 {name=l30 sig_type=std_logic lab=VGC}
T {gate clamp: X can rise no more than an lvt threshold above VGC, the mirror gate while running, so the mirror gate's channel charge can't pump a floating drain above VDD while the boosters have no bias (a supply ramp with EN tied high); off in operation, where X sits 0.5 V below VGN, and its leak moves an output by under 0.001 %; W=2 keeps a drain 50 mV below VDD on a 100 us ramp at ss_cold, where W=0.42 left 2 mV} 860 -240 0 0 0.2 0.2 {}
