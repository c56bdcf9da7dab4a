v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down switches} 0 -1800 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1700 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -1670 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -1640 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 -1610 0 0 {name=p4 lab=TIE}
C {iopin.sym} 0 -1580 0 0 {name=p5 lab=VGN}
C {iopin.sym} 0 -1550 0 0 {name=p6 lab=GR}
C {iopin.sym} 0 -1520 0 0 {name=p7 lab=G1}
C {iopin.sym} 0 -1490 0 0 {name=p8 lab=G2}
C {iopin.sym} 0 -1460 0 0 {name=p9 lab=G3}
C {iopin.sym} 0 -1430 0 0 {name=p10 lab=G4}
C {iopin.sym} 0 -1400 0 0 {name=p11 lab=VBN}
C {iopin.sym} 0 -1370 0 0 {name=p12 lab=VBC}
C {iopin.sym} 0 -1340 0 0 {name=p13 lab=VBP}
C {iopin.sym} 0 -1310 0 0 {name=p14 lab=RG}
C {opin.sym} 0 -1280 0 0 {name=p15 lab=XK}
C {iopin.sym} 0 -1250 0 0 {name=p16 lab=VGC}
T {enable input and filter} 0 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1300 0 0 {name=MPI L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -1330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -1300 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 -1300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -1270 0 1 {name=l4 sig_type=std_logic lab=ENF}
T {L=1 keeps leakage at ff 105 C in nA} 220 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -1170 0 0 {name=MNI L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -1200 0 1 {name=l5 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 240 -1170 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 -1170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -1140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {threshold near VDD/2 for any CMOS EN} 220 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -1300 0 0 {name=MPF L=4 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -1330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -1300 0 0 {name=l10 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 560 -1300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -1270 0 1 {name=l12 sig_type=std_logic lab=ENM}
T {three times MNF: both edges alike} 500 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1170 0 0 {name=MNF L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -1200 0 1 {name=l13 sig_type=std_logic lab=ENM}
C {lab_pin.sym} 520 -1170 0 0 {name=l14 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 560 -1170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -1140 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {weak pair with CF} 500 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -1240 0 0 {name=CF W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 -1270 0 1 {name=l17 sig_type=std_logic lab=ENM}
C {lab_pin.sym} 820 -1210 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {ENM moves over 20 to 40 ns} 780 -1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1300 0 0 {name=MPQ L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -1300 0 0 {name=l20 sig_type=std_logic lab=ENM}
C {lab_pin.sym} 1120 -1300 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -1270 0 1 {name=l22 sig_type=std_logic lab=ENX}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1170 0 0 {name=MNQ L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1200 0 1 {name=l23 sig_type=std_logic lab=ENX}
C {lab_pin.sym} 1080 -1170 0 0 {name=l24 sig_type=std_logic lab=ENM}
C {lab_pin.sym} 1120 -1170 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -1140 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {squares ENM: ENX high is EN low} 1060 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -1300 0 0 {name=MPE L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -1330 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -1300 0 0 {name=l28 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 1400 -1300 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -1270 0 1 {name=l30 sig_type=std_logic lab=ENI}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -1170 0 0 {name=MNE L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -1200 0 1 {name=l31 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1360 -1170 0 0 {name=l32 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 1400 -1170 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -1140 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {ENI follows EN unfiltered} 1340 -1120 0 0 0.2 0.2 {}
T {A low or high pulse on EN shorter than about 20 ns leaves ENX as it was.} 500 -1090 0 0 0.2 0.2 {}
T {pull-down bias} 0 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -940 0 0 {name=MU1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -970 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -940 0 0 {name=l36 sig_type=std_logic lab=UM}
C {lab_pin.sym} 280 -940 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -910 0 1 {name=l38 sig_type=std_logic lab=UM}
T {lvt diode over an NMOS diode: 0.1 to 0.8 uA} 220 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -810 0 0 {name=MU2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -840 0 1 {name=l39 sig_type=std_logic lab=UM}
C {lab_pin.sym} 240 -810 0 0 {name=l40 sig_type=std_logic lab=UM}
C {lab_pin.sym} 280 -810 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -780 0 1 {name=l42 sig_type=std_logic lab=US}
T {L=8 keeps the chain small} 220 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -810 0 0 {name=MU0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -840 0 1 {name=l43 sig_type=std_logic lab=US}
C {lab_pin.sym} 520 -810 0 0 {name=l44 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 560 -810 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -780 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {cuts the chain with EN low} 500 -760 0 0 0.2 0.2 {}
T {reference present} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -510 0 0 {name=MR1 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -540 0 1 {name=l47 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 240 -510 0 0 {name=l48 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 280 -510 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -480 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {W=3: reads absent within 0.4 to 1.5 us of a loss} 220 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -640 0 0 {name=MR2 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -670 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -640 0 0 {name=l52 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 280 -640 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -610 0 1 {name=l54 sig_type=std_logic lab=RQ}
T {L=8 load, 0.5 to 1 uA} 220 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -510 0 0 {name=MR3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -540 0 1 {name=l55 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 520 -510 0 0 {name=l56 sig_type=std_logic lab=ENF}
C {lab_pin.sym} 560 -510 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -480 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {RQ low with EN low} 500 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -640 0 0 {name=MPR L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -670 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -640 0 0 {name=l60 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 840 -640 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -610 0 1 {name=l62 sig_type=std_logic lab=RQB}
C {sky130_fd_pr/nfet_01v8.sym} 820 -510 0 0 {name=MNR L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -540 0 1 {name=l63 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 800 -510 0 0 {name=l64 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 840 -510 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -480 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 0 {name=MR5 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -670 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -640 0 0 {name=l68 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 1120 -640 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -610 0 1 {name=l70 sig_type=std_logic lab=RZ}
T {L=8 PMOS charges CZ} 1060 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -510 0 0 {name=MR7 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -540 0 1 {name=l71 sig_type=std_logic lab=RZ}
C {lab_pin.sym} 1080 -510 0 0 {name=l72 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 1120 -510 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -480 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {resets the timer at once} 1060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -580 0 0 {name=CZ W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1380 -610 0 1 {name=l75 sig_type=std_logic lab=RZ}
C {lab_pin.sym} 1380 -550 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {absent for 0.15 to 0.5 us before the hold} 1340 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -640 0 0 {name=MPZ L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -670 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -640 0 0 {name=l78 sig_type=std_logic lab=RZ}
C {lab_pin.sym} 1680 -640 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -610 0 1 {name=l80 sig_type=std_logic lab=RZB}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -510 0 0 {name=MNZ L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -540 0 1 {name=l81 sig_type=std_logic lab=RZB}
C {lab_pin.sym} 1640 -510 0 0 {name=l82 sig_type=std_logic lab=RZ}
C {lab_pin.sym} 1680 -510 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -480 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -640 0 0 {name=MPA L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -670 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -640 0 0 {name=l86 sig_type=std_logic lab=RZB}
C {lab_pin.sym} 1960 -640 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -610 0 1 {name=l88 sig_type=std_logic lab=RA}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -510 0 0 {name=MNA L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -540 0 1 {name=l89 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1920 -510 0 0 {name=l90 sig_type=std_logic lab=RZB}
C {lab_pin.sym} 1960 -510 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -480 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {RA high: reference absent} 1900 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -770 0 0 {name=MH1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -800 0 1 {name=l93 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 2200 -770 0 0 {name=l94 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2240 -770 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -740 0 1 {name=l96 sig_type=std_logic lab=HM}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -640 0 0 {name=MH2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -670 0 1 {name=l97 sig_type=std_logic lab=HM}
C {lab_pin.sym} 2200 -640 0 0 {name=l98 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2240 -640 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -610 0 1 {name=l100 sig_type=std_logic lab=HN}
T {only while held with EN high} 2180 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -510 0 0 {name=MH3 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -540 0 1 {name=l101 sig_type=std_logic lab=HN}
C {lab_pin.sym} 2200 -510 0 0 {name=l102 sig_type=std_logic lab=UM}
C {lab_pin.sym} 2240 -510 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -480 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {a copy of the MU chain's current, 0.1 to 0.8 uA} 2180 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -770 0 0 {name=MPG L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -800 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -770 0 0 {name=l106 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2520 -770 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -740 0 1 {name=l108 sig_type=std_logic lab=WK}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -640 0 0 {name=MNG1 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -670 0 1 {name=l109 sig_type=std_logic lab=WK}
C {lab_pin.sym} 2480 -640 0 0 {name=l110 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2520 -640 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -610 0 1 {name=l112 sig_type=std_logic lab=WM}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -510 0 0 {name=MNG2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -540 0 1 {name=l113 sig_type=std_logic lab=WM}
C {lab_pin.sym} 2480 -510 0 0 {name=l114 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2520 -510 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -480 0 1 {name=l116 sig_type=std_logic lab=WN2}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -380 0 0 {name=MNG3 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -410 0 1 {name=l281 sig_type=std_logic lab=WN2}
C {lab_pin.sym} 2480 -380 0 0 {name=l282 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2520 -380 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -350 0 1 {name=l284 sig_type=std_logic lab=WN3}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -250 0 0 {name=MNG4 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -280 0 1 {name=l285 sig_type=std_logic lab=WN3}
C {lab_pin.sym} 2480 -250 0 0 {name=l286 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2520 -250 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -220 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {MNG1 to MNG4 in series, 32 um long, discharge CW: WK falls over 0.44 us (ff_cold) to 1.6 us (ss_hot) after release, longer than VGN needs to pass MR1's trip after the aid shares} 2460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 -580 0 0 {name=CW W=16 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2780 -610 0 1 {name=l117 sig_type=std_logic lab=WK}
C {lab_pin.sym} 2780 -550 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -640 0 0 {name=MR8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -670 0 1 {name=l119 sig_type=std_logic lab=RZ}
C {lab_pin.sym} 3040 -640 0 0 {name=l120 sig_type=std_logic lab=WK}
C {lab_pin.sym} 3080 -640 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 -610 0 1 {name=l122 sig_type=std_logic lab=RB}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -510 0 0 {name=MR9 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -540 0 1 {name=l123 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3040 -510 0 0 {name=l124 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 3080 -510 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 -480 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {timer held reset while VGN still rises} 3020 -460 0 0 0.2 0.2 {}
T {For 0.44 to 1.6 us after release the timer is held reset, because the mirror gate is still below its final value and MR1 may read absent. A loss of more than 1 to 2 us ends in the power-down state, so the return runs the ordinary wake-up.} 220 -430 0 0 0.2 0.2 {}
T {run request} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -470 0 0 {name=MO1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -500 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -470 0 0 {name=l128 sig_type=std_logic lab=ENX}
C {lab_pin.sym} 1400 -470 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -440 0 1 {name=l130 sig_type=std_logic lab=NA}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -340 0 0 {name=MO2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -370 0 1 {name=l131 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1360 -340 0 0 {name=l132 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1400 -340 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -310 0 1 {name=l134 sig_type=std_logic lab=RUN}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -340 0 0 {name=MO3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -370 0 1 {name=l135 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1640 -340 0 0 {name=l136 sig_type=std_logic lab=ENX}
C {lab_pin.sym} 1680 -340 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -310 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -210 0 0 {name=MO4 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -240 0 1 {name=l139 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1640 -210 0 0 {name=l140 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1680 -210 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -180 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {RUN: EN high and a reference present} 1620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -340 0 0 {name=MPP L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -370 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 -340 0 0 {name=l144 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2240 -340 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 -310 0 1 {name=l146 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -210 0 0 {name=MNP L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -240 0 1 {name=l147 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2200 -210 0 0 {name=l148 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2240 -210 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 -180 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {PD high: power-down requested} 2180 -160 0 0 0.2 0.2 {}
T {clamp timing} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 80 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 50 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 80 0 0 {name=l152 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 80 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 110 0 1 {name=l154 sig_type=std_logic lab=ENR}
T {L=0.15: a request reaches the clamps in ns} 220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 210 0 0 {name=MNB L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 180 0 1 {name=l155 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 240 210 0 0 {name=l156 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 210 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 240 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {L=8 with CB: release 80 to 160 ns after RUN, five precharge time constants of CA} 220 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 140 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l159 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 540 170 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 80 0 0 {name=MPS L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 50 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 80 0 0 {name=l162 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 840 80 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 110 0 1 {name=l164 sig_type=std_logic lab=ENS}
C {sky130_fd_pr/nfet_01v8.sym} 820 210 0 0 {name=MNS L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 180 0 1 {name=l165 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 800 210 0 0 {name=l166 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 840 210 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 240 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 80 0 0 {name=MPN L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 80 0 0 {name=l170 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1120 80 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 110 0 1 {name=l172 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 210 0 0 {name=MNN L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 180 0 1 {name=l173 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1080 210 0 0 {name=l174 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1120 210 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 240 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {ENS and ENB square ENR up} 1060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=MPV L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 50 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 80 0 0 {name=l178 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1400 80 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 110 0 1 {name=l180 sig_type=std_logic lab=ENV}
T {ENV rises over 20 ns, after ENB} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 210 0 0 {name=MNV L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 180 0 1 {name=l181 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 1360 210 0 0 {name=l182 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1400 210 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 240 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {and falls at once with ENS} 1340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 80 0 0 {name=MPK L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 50 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 80 0 0 {name=l186 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 1680 80 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 110 0 1 {name=l188 sig_type=std_logic lab=ENK}
C {sky130_fd_pr/nfet_01v8.sym} 1660 210 0 0 {name=MNK L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 180 0 1 {name=l189 sig_type=std_logic lab=ENK}
C {lab_pin.sym} 1640 210 0 0 {name=l190 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 1680 210 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 240 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1940 80 0 0 {name=MPX L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 50 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 80 0 0 {name=l194 sig_type=std_logic lab=ENK}
C {lab_pin.sym} 1960 80 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 110 0 1 {name=l196 sig_type=std_logic lab=XK}
T {XK rises after ENV} 1900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 210 0 0 {name=MNX1 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 180 0 1 {name=l197 sig_type=std_logic lab=XK}
C {lab_pin.sym} 1920 210 0 0 {name=l198 sig_type=std_logic lab=ENK}
C {lab_pin.sym} 1960 210 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 240 0 1 {name=l200 sig_type=std_logic lab=XM}
C {sky130_fd_pr/nfet_01v8.sym} 1940 340 0 0 {name=MNX2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 310 0 1 {name=l201 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1920 340 0 0 {name=l202 sig_type=std_logic lab=ENK}
C {lab_pin.sym} 1960 340 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 370 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {two L=8 NMOS discharge CX} 1900 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 140 0 0 {name=CX W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l205 sig_type=std_logic lab=XK}
C {lab_pin.sym} 2220 170 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {XK falls over about 100 ns after release} 2180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 80 0 0 {name=MPE2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 50 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 80 0 0 {name=l208 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 2520 80 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 110 0 1 {name=l210 sig_type=std_logic lab=ENSE}
C {sky130_fd_pr/nfet_01v8.sym} 2500 210 0 0 {name=MNE2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 180 0 1 {name=l211 sig_type=std_logic lab=ENSE}
C {lab_pin.sym} 2480 210 0 0 {name=l212 sig_type=std_logic lab=ENR}
C {lab_pin.sym} 2520 210 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 240 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {high threshold: ENSE rises before ENS; L=1 PMOS for leakage at ff 105 C} 2460 260 0 0 0.2 0.2 {}
T {On entry the cascode gates are clamped first (ENB), then VGN (ENV), then the mirror drains (XK), so no output draws the mirror gate charge.} 220 420 0 0 0.2 0.2 {}
T {On release the tie closes first, the clamps let go after IN has drained, and the drains stay clamped while the aid shares, so VGN pumps no drain above VDD.} 220 450 0 0 0.2 0.2 {}
T {diode tie and clamps} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 560 0 0 {name=MTP L=0.5 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 530 0 1 {name=l215 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 240 560 0 0 {name=l216 sig_type=std_logic lab=PD}
C {lab_pin.sym} 280 560 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 590 0 1 {name=l218 sig_type=std_logic lab=TIE}
T {W=16: the tie RC stays far above the input loop. Two fingers of 8, as drawn} 220 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 690 0 0 {name=MTN L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 660 0 1 {name=l219 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 240 690 0 0 {name=l220 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 690 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 720 0 1 {name=l222 sig_type=std_logic lab=VGN}
T {L=0.5 for leakage at ff 105 C} 220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 560 0 0 {name=KP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 530 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 560 0 0 {name=l224 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 560 560 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 590 0 1 {name=l226 sig_type=std_logic lab=VBP}
T {PMOS clamps, L=0.5 for leakage} 500 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 560 0 0 {name=KR L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 530 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 560 0 0 {name=l228 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 840 560 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 590 0 1 {name=l230 sig_type=std_logic lab=GR}
T {GR high: the input closes as a cascoded diode} 780 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 690 0 0 {name=KV L=0.5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 660 0 1 {name=l231 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 520 690 0 0 {name=l232 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 560 690 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 720 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {ten times the tie, on the delayed ENV} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 690 0 0 {name=KG L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 660 0 1 {name=l235 sig_type=std_logic lab=RG}
C {lab_pin.sym} 800 690 0 0 {name=l236 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 840 690 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 720 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {RG low: the shunt holds VS at VDD} 780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 690 0 0 {name=K1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 660 0 1 {name=l239 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1080 690 0 0 {name=l240 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1120 690 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 720 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {W=2: cascode gates off within 2 ns} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 690 0 0 {name=K2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 660 0 1 {name=l243 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1360 690 0 0 {name=l244 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1400 690 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 720 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 690 0 0 {name=K3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 660 0 1 {name=l247 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1640 690 0 0 {name=l248 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1680 690 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 720 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 690 0 0 {name=K4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 660 0 1 {name=l251 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1920 690 0 0 {name=l252 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1960 690 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 720 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2220 690 0 0 {name=KN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 660 0 1 {name=l255 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2200 690 0 0 {name=l256 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2240 690 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 720 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 690 0 0 {name=KC L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 660 0 1 {name=l259 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2480 690 0 0 {name=l260 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2520 690 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 720 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {NMOS clamps, L=0.5 for leakage} 2460 740 0 0 0.2 0.2 {}
T {VGN charge aid} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 920 0 0 {name=MAP1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 890 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 920 0 0 {name=l264 sig_type=std_logic lab=ENSE}
C {lab_pin.sym} 280 920 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 950 0 1 {name=l266 sig_type=std_logic lab=AM}
T {standard VT: no leakage into VGN at ff 105 C} 220 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 920 0 0 {name=MAP2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 890 0 1 {name=l267 sig_type=std_logic lab=AM}
C {lab_pin.sym} 520 920 0 0 {name=l268 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 560 920 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 950 0 1 {name=l270 sig_type=std_logic lab=CA}
T {lvt W=8: CA precharges within 20 ns at ss -40 C} 500 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1050 0 0 {name=MAN1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1020 0 1 {name=l271 sig_type=std_logic lab=CA}
C {lab_pin.sym} 240 1050 0 0 {name=l272 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 1050 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1080 0 1 {name=l274 sig_type=std_logic lab=AN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 1050 0 0 {name=MAN2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 1020 0 1 {name=l275 sig_type=std_logic lab=AN}
C {lab_pin.sym} 520 1050 0 0 {name=l276 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 560 1050 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1080 0 1 {name=l278 sig_type=std_logic lab=VGN}
T {lvt: fully on with VGN at 0.77 V at ss -40 C} 500 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 980 0 0 {name=CA W=64 L=64 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l279 sig_type=std_logic lab=CA}
C {lab_pin.sym} 820 1010 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {8.2 pF: lands 30 mV or more below the final VGN} 780 1030 0 0 0.2 0.2 {}
T {Precharge in power-down until release, share at release. MAP1 opens on ENSE before MAN2 closes on ENS, and MAN1 opens on RUN before MAP2 closes, so VDD never reaches VGN. CA stays on VGN while running.} 220 1130 0 0 0.2 0.2 {}
T {gate clamp rail} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1320 0 0 {name=MV L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l289 sig_type=std_logic lab=VGC}
C {lab_pin.sym} 240 1320 0 0 {name=l290 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 1320 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1350 0 1 {name=l292 sig_type=std_logic lab=VGN}
T {VGC follows VGN while RUN is high and floats in power-down, so the boosters' gate clamps (X to VGC) cannot carry a reference into the clamped VGN; lvt W=4: at ff_cold the five clamps return several uA of channel charge while VDD is 1.3 V, and VGC then stays within 45 mV of VGN, also on fast supply dips} 220 1370 0 0 0.2 0.2 {}
