v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VC1 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VC2 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=PULSE dir=out}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 64 0 0 0.2 0.2 {}
T {VBN} -75 -46 0 0 0.2 0.2 {}
T {VC1} -75 -6 0 0 0.2 0.2 {}
T {VC2} -75 34 0 0 0.2 0.2 {}
T {PULSE} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -116 0 0 0.2 0.2 {}
T {@name} 85 -116 0 0 0.2 0.2 {}
