v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down switches} 0 -1000 0 0 0.4 0.4 {}
T {enable buffer} 280 -920 0 0 0.3 0.3 {}
T {diode tie} 1400 -920 0 0 0.3 0.3 {}
T {clamps} 1680 -920 0 0 0.3 0.3 {}
C {iopin.sym} 0 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -740 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 -710 0 0 {name=p4 lab=TIE}
C {iopin.sym} 0 -680 0 0 {name=p5 lab=VGN}
C {iopin.sym} 0 -650 0 0 {name=p6 lab=GR}
C {iopin.sym} 0 -620 0 0 {name=p7 lab=G1}
C {iopin.sym} 0 -590 0 0 {name=p8 lab=G2}
C {iopin.sym} 0 -560 0 0 {name=p9 lab=G3}
C {iopin.sym} 0 -530 0 0 {name=p10 lab=G4}
C {iopin.sym} 0 -500 0 0 {name=p11 lab=VBN}
C {iopin.sym} 0 -470 0 0 {name=p12 lab=VBC}
C {iopin.sym} 0 -440 0 0 {name=p13 lab=VBP}
C {iopin.sym} 0 -410 0 0 {name=p14 lab=RG}
C {sky130_fd_pr/pfet_01v8.sym} 320 -720 0 0 {name=MPI L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -750 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -720 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 -720 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -690 0 1 {name=l4 sig_type=std_logic lab=ENF}
C {sky130_fd_pr/nfet_01v8.sym} 320 -480 0 0 {name=MNI L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -510 0 1 {name=l5 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 300 -480 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 -480 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -450 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -720 0 0 {name=MPE L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -750 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -720 0 0 {name=l10 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 620 -720 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -690 0 1 {name=l12 sig_type=std_logic lab=ENI}
C {sky130_fd_pr/nfet_01v8.sym} 600 -480 0 0 {name=MNE L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l13 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 580 -480 0 0 {name=l14 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 620 -480 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -450 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -720 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -750 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -720 0 0 {name=l18 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 900 -720 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -690 0 1 {name=l20 sig_type=std_logic lab=ENR}
C {sky130_fd_pr/nfet_01v8.sym} 880 -480 0 0 {name=MNB L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -510 0 1 {name=l21 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 860 -480 0 0 {name=l22 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 900 -480 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -450 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -720 0 0 {name=MPS L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -750 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -720 0 0 {name=l26 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 1180 -720 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -690 0 1 {name=l28 sig_type=std_logic lab=ENS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -480 0 0 {name=MNS L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -510 0 1 {name=l29 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1140 -480 0 0 {name=l30 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 1180 -480 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -300 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l33 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 980 -270 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {input threshold near VDD/2, so any CMOS level of EN gives full-rail ENI. L=1 in every inverter keeps leakage at ff 105 C in the nanoamperes} 260 -630 0 0 0.2 0.2 {}
T {long PMOS and NMOS with CB: ENR moves over 50 to 150 ns either way} 820 -630 0 0 0.2 0.2 {}
T {a low pulse on EN shorter than about 50 ns never reaches the clamps} 820 -400 0 0 0.2 0.2 {}
T {ENS and ENB square ENR up, so every clamp is fully on or fully off} 1100 -400 0 0 0.2 0.2 {}
T {The delay from ENI to ENB lets the VGN clamp outlast the tie closing, so the charge that IN holds in power-down goes to VSS and VGN rises from 0 V on the reference alone. A jump on VGN pumps the floating mirror drains above VDD.} 260 -200 0 0 0.2 0.2 {}
T {The tie follows EN at once. Every clamp follows ENB or ENS, which switch together after the delay.} 260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -720 0 0 {name=MTP L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -750 0 1 {name=l35 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1420 -720 0 0 {name=l36 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 1460 -720 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -690 0 1 {name=l38 sig_type=std_logic lab=TIE}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -480 0 0 {name=MTN L=0.5 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -510 0 1 {name=l39 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 1420 -480 0 0 {name=l40 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1460 -480 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -450 0 1 {name=l42 sig_type=std_logic lab=VGN}
T {W=16: the tie's RC with VGN stays far above the input loop crossover. L=0.5 for leakage at ff 105 C} 1380 -630 0 0 0.2 0.2 {}
T {The tie opens in power-down, so the input pin is released and the reference source draws no current.} 1380 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -720 0 0 {name=KP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -750 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -720 0 0 {name=l44 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1740 -720 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -690 0 1 {name=l46 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -720 0 0 {name=KR L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -750 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -720 0 0 {name=l48 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2020 -720 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -690 0 1 {name=l50 sig_type=std_logic lab=GR}
T {PMOS clamps on ENS, L=0.5 for leakage at ff 105 C} 1660 -800 0 0 0.2 0.2 {}
T {GR held high, so the reference cascode conducts first and the input closes as a cascoded diode} 1940 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -480 0 0 {name=KV L=0.5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -510 0 1 {name=l51 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1700 -480 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1740 -480 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -450 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -480 0 0 {name=KG L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l55 sig_type=std_logic lab=RG}
C {lab_pin.sym} 1980 -480 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 -480 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -450 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -240 0 0 {name=K1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 1 {name=l59 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1420 -240 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 -240 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -210 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -240 0 0 {name=K2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -270 0 1 {name=l63 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1700 -240 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1740 -240 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -210 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -240 0 0 {name=K3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l67 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1980 -240 0 0 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 -240 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -210 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -240 0 0 {name=K4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -270 0 1 {name=l71 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2260 -240 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2300 -240 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -210 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -480 0 0 {name=KN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -510 0 1 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2260 -480 0 0 {name=l76 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2300 -480 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -450 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -480 0 0 {name=KC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -510 0 1 {name=l79 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2540 -480 0 0 {name=l80 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2580 -480 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -450 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {KV ten times the tie, holds VGN near 0 V while IN drains} 1660 -560 0 0 0.2 0.2 {}
T {RG held low, so the shunt keeps VS at VDD} 1940 -400 0 0 0.2 0.2 {}
T {NMOS clamps on ENB, L=0.5 for leakage at ff 105 C} 1380 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -900 0 0 {name=MPN L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -930 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -900 0 0 {name=l84 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1180 -900 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -870 0 1 {name=l86 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -820 0 0 {name=MNN L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -850 0 1 {name=l87 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1140 -820 0 0 {name=l88 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1180 -820 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -790 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {VGN charge aid} 2840 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -800 0 0 {name=MAP1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -770 0 1 {name=l91 sig_type=std_logic lab=AM}
C {lab_pin.sym} 2840 -800 0 0 {name=l92 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2880 -830 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -800 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -680 0 0 {name=MAP2 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -650 0 1 {name=l95 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2840 -680 0 0 {name=l96 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2880 -710 0 1 {name=l97 sig_type=std_logic lab=AM}
C {lab_pin.sym} 2880 -680 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 -480 0 0 {name=MAN1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -510 0 1 {name=l99 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2840 -480 0 0 {name=l100 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2880 -450 0 1 {name=l101 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2880 -480 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 -360 0 0 {name=MAN2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 -390 0 1 {name=l103 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2840 -360 0 0 {name=l104 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2880 -330 0 1 {name=l105 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2880 -360 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -560 0 0 {name=CA W=64 L=64 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3100 -590 0 1 {name=l107 sig_type=std_logic lab=CA}
C {lab_pin.sym} 3100 -530 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {precharge CA to VDD in power-down. The two gates open on different edges, so VDD never reaches VGN} 2780 -880 0 0 0.2 0.2 {}
T {lvt switches, fully on with VGN at 0.77 V at ss -40 C, so CA shares its charge within nanoseconds} 2780 -560 0 0 0.2 0.2 {}
T {8.2 pF: shared with the 24 pF of VGN it lands 30 mV or more below the final VGN at 1.98 V with the capacitors high. A larger one overshoots there} 3060 -470 0 0 0.2 0.2 {}
T {CA stays on VGN while enabled and adds only its switches' leakage, a few ppm of IN} 3060 -440 0 0 0.2 0.2 {}
