v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GX dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=D7 dir=out}
T {VDD} -12 -56 0 0 0.2 0.2 {}
T {VSS} -12 44 0 0 0.2 0.2 {}
T {GX} -75 -26 0 0 0.2 0.2 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
T {D7} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -96 0 0 0.2 0.2 {}
T {@name} 85 -96 0 0 0.2 0.2 {}
