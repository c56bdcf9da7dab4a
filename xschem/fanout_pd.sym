v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TIE dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VGN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=GR dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=G1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=G2 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=G3 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=G4 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VBN dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VBC dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VBP dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=RG dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=XK dir=out}
B 5 97.5 137.5 102.5 142.5 {name=VGC dir=inout}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} 60 -120 0 0 0.2 0.2 {}
T {VDD} -75 -86 0 0 0.15 0.15 {}
T {VSS} -75 -66 0 0 0.15 0.15 {}
T {EN} -75 -46 0 0 0.15 0.15 {}
T {TIE} -75 -26 0 0 0.15 0.15 {}
T {VGN} 75 -86 0 1 0.15 0.15 {}
T {GR} 75 -66 0 1 0.15 0.15 {}
T {G1} 75 -46 0 1 0.15 0.15 {}
T {G2} 75 -26 0 1 0.15 0.15 {}
T {G3} 75 -6 0 1 0.15 0.15 {}
T {G4} 75 14 0 1 0.15 0.15 {}
T {VBN} 75 34 0 1 0.15 0.15 {}
T {VBC} 75 54 0 1 0.15 0.15 {}
T {VBP} 75 74 0 1 0.15 0.15 {}
T {RG} 75 94 0 1 0.15 0.15 {}
T {XK} 75 114 0 1 0.15 0.15 {}
T {VGC} 75 134 0 1 0.15 0.15 {}
