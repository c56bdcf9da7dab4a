v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VSS dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VGN dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=DR dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=OUT1 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=OUT2 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT3 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT4 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=XR dir=out}
B 5 97.5 27.5 102.5 32.5 {name=X1 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=X2 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=X3 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=X4 dir=out}
B 5 -102.5 -52.5 -97.5 -47.5 {name=GR dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=G1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=G2 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=G3 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=G4 dir=in}
T {@symname} -60 100 0 0 0.3 0.3 {}
T {@name} 60 -130 0 0 0.2 0.2 {}
T {VSS} -75 -96 0 0 0.15 0.15 {}
T {VGN} -75 -76 0 0 0.15 0.15 {}
T {DR} 75 -96 0 1 0.15 0.15 {}
T {OUT1} 75 -76 0 1 0.15 0.15 {}
T {OUT2} 75 -56 0 1 0.15 0.15 {}
T {OUT3} 75 -36 0 1 0.15 0.15 {}
T {OUT4} 75 -16 0 1 0.15 0.15 {}
T {XR} 75 4 0 1 0.15 0.15 {}
T {X1} 75 24 0 1 0.15 0.15 {}
T {X2} 75 44 0 1 0.15 0.15 {}
T {X3} 75 64 0 1 0.15 0.15 {}
T {X4} 75 84 0 1 0.15 0.15 {}
T {GR} -75 -56 0 0 0.15 0.15 {}
T {G1} -75 -36 0 0 0.15 0.15 {}
T {G2} -75 -16 0 0 0.15 0.15 {}
T {G3} -75 4 0 0 0.15 0.15 {}
T {G4} -75 24 0 0 0.15 0.15 {}
