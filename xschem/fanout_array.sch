v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fan-out mirror array} 0 -760 0 0 0.4 0.4 {}
T {thick oxide, no impact ionisation at 1.4 V} 200 -420 0 0 0.2 0.2 {}
T {VDSAT under 100 mV, Rout over 100 GOhm at ff -40 C} 200 -395 0 0 0.2 0.2 {}
T {800 um2 each: 0.19% sigma against IN at -40 C, 3 sigma under 1%} 200 -220 0 0 0.2 0.2 {}
T {W/L=2 lowers gm/ID, VDSAT 144 to 228 mV over corners} 200 -195 0 0 0.2 0.2 {}
T {thick dummies, two 2 um fingers over the dummy columns} 1160 -420 0 0 0.2 0.2 {}
T {thin dummies, four 2 um fingers: mirror length, narrow to save area} 1160 -220 0 0 0.2 0.2 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 -650 0 0 {name=p2 lab=VGN}
C {iopin.sym} 0 -620 0 0 {name=p3 lab=DR}
C {iopin.sym} 0 -590 0 0 {name=p4 lab=OUT1}
C {iopin.sym} 0 -560 0 0 {name=p5 lab=OUT2}
C {iopin.sym} 0 -530 0 0 {name=p6 lab=OUT3}
C {iopin.sym} 0 -500 0 0 {name=p7 lab=OUT4}
C {opin.sym} 0 -470 0 0 {name=p8 lab=XR}
C {opin.sym} 0 -440 0 0 {name=p9 lab=X1}
C {opin.sym} 0 -410 0 0 {name=p10 lab=X2}
C {opin.sym} 0 -380 0 0 {name=p11 lab=X3}
C {opin.sym} 0 -350 0 0 {name=p12 lab=X4}
C {ipin.sym} 0 -320 0 0 {name=p13 lab=GR}
C {ipin.sym} 0 -290 0 0 {name=p14 lab=G1}
C {ipin.sym} 0 -260 0 0 {name=p15 lab=G2}
C {ipin.sym} 0 -230 0 0 {name=p16 lab=G3}
C {ipin.sym} 0 -200 0 0 {name=p17 lab=G4}
C {sky130_fd_pr/nfet_01v8.sym} 260 -120 0 0 {name=MR L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 1 {name=l1 sig_type=std_logic lab=XR}
C {lab_pin.sym} 240 -120 0 0 {name=l2 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 280 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -90 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -120 0 0 {name=M1 L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -150 0 1 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 400 -120 0 0 {name=l6 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 440 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -90 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -120 0 0 {name=M2 L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -150 0 1 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 560 -120 0 0 {name=l10 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 600 -120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -90 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -120 0 0 {name=M3 L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -150 0 1 {name=l13 sig_type=std_logic lab=X3}
C {lab_pin.sym} 720 -120 0 0 {name=l14 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 760 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -90 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=M4 L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l17 sig_type=std_logic lab=X4}
C {lab_pin.sym} 880 -120 0 0 {name=l18 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 920 -120 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -90 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -320 0 0 {name=CR L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -350 0 1 {name=l21 sig_type=std_logic lab=DR}
C {lab_pin.sym} 240 -320 0 0 {name=l22 sig_type=std_logic lab=GR}
C {lab_pin.sym} 280 -320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -290 0 1 {name=l24 sig_type=std_logic lab=XR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -320 0 0 {name=C1 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -350 0 1 {name=l25 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 400 -320 0 0 {name=l26 sig_type=std_logic lab=G1}
C {lab_pin.sym} 440 -320 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -290 0 1 {name=l28 sig_type=std_logic lab=X1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -320 0 0 {name=C2 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 600 -350 0 1 {name=l29 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 560 -320 0 0 {name=l30 sig_type=std_logic lab=G2}
C {lab_pin.sym} 600 -320 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -290 0 1 {name=l32 sig_type=std_logic lab=X2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -320 0 0 {name=C3 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -350 0 1 {name=l33 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 720 -320 0 0 {name=l34 sig_type=std_logic lab=G3}
C {lab_pin.sym} 760 -320 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -290 0 1 {name=l36 sig_type=std_logic lab=X3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -320 0 0 {name=C4 L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l37 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 880 -320 0 0 {name=l38 sig_type=std_logic lab=G4}
C {lab_pin.sym} 920 -320 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -290 0 1 {name=l40 sig_type=std_logic lab=X4}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -120 0 0 {name=MD1 L=20 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -150 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -120 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -120 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -90 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -120 0 0 {name=MD2 L=20 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -150 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -120 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -120 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -90 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -320 0 0 {name=CD1 L=0.5 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1200 -350 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -320 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -320 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -290 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -320 0 0 {name=CD2 L=0.5 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1360 -350 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -320 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -320 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -290 0 1 {name=l56 sig_type=std_logic lab=VSS}
