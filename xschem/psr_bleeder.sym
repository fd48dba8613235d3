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
L 7 0 60 0 80 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VOUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
T {VSS} -12 44 0 0 0.2 0.2 {}
T {VOUT} -75 -26 0 0 0.2 0.2 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
T {@symname} -80 -96 0 0 0.2 0.2 {}
T {@name} 85 -96 0 0 0.2 0.2 {}
