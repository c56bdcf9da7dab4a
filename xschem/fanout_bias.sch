v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator and source-rail follower} 0 -1000 0 0 0.4 0.4 {}
T {reference split} 280 -920 0 0 0.3 0.3 {}
T {X target} 1120 -920 0 0 0.3 0.3 {}
T {source-rail follower} 1760 -920 0 0 0.3 0.3 {}
T {PMOS diode, one bias unit, 2 uA} 260 -750 0 0 0.2 0.2 {}
T {one bias unit, 2 uA} 540 -750 0 0 0.2 0.2 {}
T {one bias unit, 2 uA} 820 -750 0 0 0.2 0.2 {}
T {one bias unit, 2 uA} 1100 -750 0 0 0.2 0.2 {}
T {mirror density on VGN, 2 uA. L=10 keeps its channel charge from lifting VBP at wake-up} 260 -270 0 0 0.2 0.2 {}
T {one NMOS bias unit, 2 uA} 540 -270 0 0 0.2 0.2 {}
T {weak diode, VBC near 1.08 V at tt} 820 -270 0 0 0.2 0.2 {}
T {mirror W/L over 33, puts X near 1.6 VDSAT} 1100 -270 0 0 0.2 0.2 {}
T {mirror unit size, cancels one VGS} 1380 -510 0 0 0.2 0.2 {}
T {one NMOS bias unit, 2 uA} 1380 -270 0 0 0.2 0.2 {}
T {two load units, 4 uA} 1740 -750 0 0 0.2 0.2 {}
T {two booster input units} 1740 -510 0 0 0.2 0.2 {}
T {two fold cascodes, 4 uA} 1740 -270 0 0 0.2 0.2 {}
T {four tail units, 8 uA} 1740 -30 0 0 0.2 0.2 {}
T {1.15 pF Miller across the shunt, splits the rail poles against CV} 2300 -510 0 0 0.2 0.2 {}
T {1 pF on VS, takes the kick from RG as the follower starts} 2300 -270 0 0 0.2 0.2 {}
T {lvt shunt for five boosters at 4 uA tail} 2580 -750 0 0 0.2 0.2 {}
T {The fold keeps the replica saturated at 1.98 V, where a plain follower would lift its drain above its source.} 1760 40 0 0 0.2 0.2 {}
T {RA and RG stay separate so a testbench can open the loop. The macro joins them.} 1760 70 0 0 0.2 0.2 {}
C {iopin.sym} 0 -840 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -810 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -780 0 0 {name=p3 lab=VGN}
C {opin.sym} 0 -750 0 0 {name=p4 lab=VBP}
C {opin.sym} 0 -720 0 0 {name=p5 lab=VBN}
C {opin.sym} 0 -690 0 0 {name=p6 lab=VBC}
C {opin.sym} 0 -660 0 0 {name=p7 lab=VXT}
C {opin.sym} 0 -630 0 0 {name=p8 lab=VS}
C {opin.sym} 0 -600 0 0 {name=p9 lab=RA}
C {ipin.sym} 0 -570 0 0 {name=p10 lab=RG}
C {sky130_fd_pr/nfet_01v8.sym} 320 -320 0 0 {name=MB L=10 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -350 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 300 -320 0 0 {name=l2 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 340 -320 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -290 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -800 0 0 {name=MPD L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -830 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -800 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 -800 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -770 0 1 {name=l8 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MPN L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -800 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -800 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -770 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 600 -320 0 0 {name=MND L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -350 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -320 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -320 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -290 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -800 0 0 {name=MPC L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -830 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -800 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 900 -800 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -770 0 1 {name=l20 sig_type=std_logic lab=VBC}
C {sky130_fd_pr/nfet_01v8.sym} 880 -320 0 0 {name=MCD L=6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -350 0 1 {name=l21 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 860 -320 0 0 {name=l22 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 900 -320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -290 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -800 0 0 {name=MPX L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -830 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -800 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 -800 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -770 0 1 {name=l28 sig_type=std_logic lab=XD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -320 0 0 {name=MXD L=20 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 1 {name=l29 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1140 -320 0 0 {name=l30 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1180 -320 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -290 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -560 0 0 {name=MXF L=20 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -590 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -560 0 0 {name=l34 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1460 -560 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -530 0 1 {name=l36 sig_type=std_logic lab=VXT}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -320 0 0 {name=MXS L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -350 0 1 {name=l37 sig_type=std_logic lab=VXT}
C {lab_pin.sym} 1420 -320 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 -320 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -290 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -560 0 0 {name=MIR1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -590 0 1 {name=l41 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1780 -560 0 0 {name=l42 sig_type=std_logic lab=VXT}
C {lab_pin.sym} 1820 -560 0 1 {name=l43 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1820 -530 0 1 {name=l44 sig_type=std_logic lab=FR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -560 0 0 {name=MIR2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -590 0 1 {name=l45 sig_type=std_logic lab=VS}
C {lab_pin.sym} 2060 -560 0 0 {name=l46 sig_type=std_logic lab=VXT}
C {lab_pin.sym} 2100 -560 0 1 {name=l47 sig_type=std_logic lab=VS}
C {lab_pin.sym} 2100 -530 0 1 {name=l48 sig_type=std_logic lab=FR}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MSR1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l49 sig_type=std_logic lab=FR}
C {lab_pin.sym} 1780 -80 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 -80 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -50 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -80 0 0 {name=MSR2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -110 0 1 {name=l53 sig_type=std_logic lab=FR}
C {lab_pin.sym} 2060 -80 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2100 -80 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -50 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -80 0 0 {name=MSR3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -110 0 1 {name=l57 sig_type=std_logic lab=FR}
C {lab_pin.sym} 2340 -80 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2380 -80 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -50 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -80 0 0 {name=MSR4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -110 0 1 {name=l61 sig_type=std_logic lab=FR}
C {lab_pin.sym} 2620 -80 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2660 -80 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 -50 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -320 0 0 {name=MFR1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 1 {name=l65 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1780 -320 0 0 {name=l66 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1820 -320 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -290 0 1 {name=l68 sig_type=std_logic lab=FR}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -320 0 0 {name=MFR2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -350 0 1 {name=l69 sig_type=std_logic lab=RA}
C {lab_pin.sym} 2060 -320 0 0 {name=l70 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2100 -320 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -290 0 1 {name=l72 sig_type=std_logic lab=FR}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MLR1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -800 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -800 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -770 0 1 {name=l76 sig_type=std_logic lab=RA}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -800 0 0 {name=MLR2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -830 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 -800 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 -800 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -770 0 1 {name=l80 sig_type=std_logic lab=RA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -560 0 0 {name=CE W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -320 0 0 {name=CV W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2360 -350 0 1 {name=l200 sig_type=std_logic lab=VS}
C {lab_pin.sym} 2360 -290 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 -590 0 1 {name=l81 sig_type=std_logic lab=RA}
C {lab_pin.sym} 2360 -530 0 1 {name=l82 sig_type=std_logic lab=VS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -800 0 0 {name=MSH L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 -830 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -800 0 0 {name=l84 sig_type=std_logic lab=RG}
C {lab_pin.sym} 2660 -800 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -770 0 1 {name=l86 sig_type=std_logic lab=VS}
