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
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VC1 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VC2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VOUT dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=D7 dir=out}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VC1} -75 -46 0 0 0.2 0.2 {}
T {VC2} -75 -6 0 0 0.2 0.2 {}
T {VOUT} -75 34 0 0 0.2 0.2 {}
T {D7} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -116 0 0 0.2 0.2 {}
T {@name} 85 -116 0 0 0.2 0.2 {}
