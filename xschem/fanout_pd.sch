v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down switches} 0 -920 0 0 0.4 0.4 {}
T {enable inverter} 280 -840 0 0 0.3 0.3 {}
T {diode tie} 560 -840 0 0 0.3 0.3 {}
T {clamps} 880 -840 0 0 0.3 0.3 {}
T {minimum L, twice the NMOS width} 260 -670 0 0 0.2 0.2 {}
T {long and narrow, with CB it lets ENB fall over about 50 ns} 260 -430 0 0 0.2 0.2 {}
T {The VGN clamp then outlasts the tie closing, so the charge that IN holds in power-down goes to VSS and VGN rises from 0 V on the reference alone. A jump on VGN pumps the floating mirror drains above VDD.} 260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -380 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 -350 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {low on-resistance, L=0.5 for leakage at ff 105 C} 540 -650 0 0 0.2 0.2 {}
T {low on-resistance, L=0.5 for leakage at ff 105 C} 540 -410 0 0 0.2 0.2 {}
T {The tie opens in power-down, so the input pin is released and the reference source draws no current.} 540 -380 0 0 0.2 0.2 {}
T {PMOS clamps on EN, L=0.5 for leakage at ff 105 C} 1280 -730 0 0 0.2 0.2 {}
T {NMOS clamps on ENB, L=0.5 for leakage at ff 105 C} 1840 -490 0 0 0.2 0.2 {}
T {KV ten times the tie, holds VGN near 0 V while IN discharges} 860 -560 0 0 0.2 0.2 {}
T {GR is held high, so the reference cascode conducts at the enable edge and the input closes as a plain diode before the boosters start.} 1000 -640 0 0 0.2 0.2 {}
T {RG is held low, so the shunt keeps VS at VDD in power-down and VS never floats.} 1000 -400 0 0 0.2 0.2 {}
T {NMOS clamps on ENB, L=0.5 for leakage at ff 105 C} 1840 -250 0 0 0.2 0.2 {}
C {iopin.sym} 0 -780 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -750 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -720 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 -690 0 0 {name=p4 lab=TIE}
C {iopin.sym} 0 -660 0 0 {name=p5 lab=VGN}
C {iopin.sym} 0 -630 0 0 {name=p6 lab=GR}
C {iopin.sym} 0 -600 0 0 {name=p7 lab=G1}
C {iopin.sym} 0 -570 0 0 {name=p8 lab=G2}
C {iopin.sym} 0 -540 0 0 {name=p9 lab=G3}
C {iopin.sym} 0 -510 0 0 {name=p10 lab=G4}
C {iopin.sym} 0 -480 0 0 {name=p11 lab=VBN}
C {iopin.sym} 0 -450 0 0 {name=p12 lab=VBC}
C {iopin.sym} 0 -420 0 0 {name=p13 lab=VBP}
C {iopin.sym} 0 -390 0 0 {name=p14 lab=RG}
C {sky130_fd_pr/pfet_01v8.sym} 320 -720 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -750 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -720 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 -720 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -690 0 1 {name=l4 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 320 -480 0 0 {name=MNI L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -510 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 300 -480 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 -480 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -450 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -480 0 0 {name=MTN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l9 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 580 -480 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 -480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -450 0 1 {name=l12 sig_type=std_logic lab=VGN}
C {sky130_fd_pr/pfet_01v8.sym} 600 -720 0 0 {name=MTP L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -750 0 1 {name=l13 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 580 -720 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 -720 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -690 0 1 {name=l16 sig_type=std_logic lab=TIE}
C {sky130_fd_pr/nfet_01v8.sym} 920 -480 0 0 {name=KV L=0.5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -510 0 1 {name=l17 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 900 -480 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 -480 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -450 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -480 0 0 {name=KG L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l21 sig_type=std_logic lab=RG}
C {lab_pin.sym} 1180 -480 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 -480 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -450 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -480 0 0 {name=K1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -510 0 1 {name=l25 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1460 -480 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1500 -480 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -450 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -480 0 0 {name=K2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -510 0 1 {name=l29 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1740 -480 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1780 -480 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -240 0 0 {name=K3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l33 sig_type=std_logic lab=G3}
C {lab_pin.sym} 900 -240 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 -240 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -210 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=K4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l37 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1180 -240 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 -240 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -210 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -240 0 0 {name=KN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -270 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 -240 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1500 -240 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -210 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -240 0 0 {name=KC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -270 0 1 {name=l45 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1740 -240 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1780 -240 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -210 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -720 0 0 {name=KP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -750 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -720 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 940 -720 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -690 0 1 {name=l52 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -720 0 0 {name=KR L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -750 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -720 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 -720 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -690 0 1 {name=l56 sig_type=std_logic lab=GR}
