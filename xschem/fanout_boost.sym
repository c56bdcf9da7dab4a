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
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -80 100 -80 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=X dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=B dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBC dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=XK dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VGC dir=in}
T {@symname} -60 90 0 0 0.3 0.3 {}
T {@name} 60 -120 0 0 0.2 0.2 {}
T {VDD} -75 -86 0 0 0.15 0.15 {}
T {VSS} -75 -66 0 0 0.15 0.15 {}
T {VS} -75 -46 0 0 0.15 0.15 {}
T {X} -75 -26 0 0 0.15 0.15 {}
T {B} 60 -86 0 0 0.15 0.15 {}
T {VBN} -75 -6 0 0 0.15 0.15 {}
T {VBC} -75 14 0 0 0.15 0.15 {}
T {VBP} -75 34 0 0 0.15 0.15 {}
T {XK} -75 54 0 0 0.15 0.15 {}
T {VGC} -75 74 0 0 0.15 0.15 {}
