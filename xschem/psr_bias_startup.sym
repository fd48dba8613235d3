v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
L 7 80 0 100 0 {}
L 7 -100 0 -80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=G dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
T {VDD} -12 -36 0 0 0.2 0.2 {}
T {VSS} -12 24 0 0 0.2 0.2 {}
T {G} 75 -6 0 1 0.2 0.2 {}
T {VBN} -75 -6 0 0 0.2 0.2 {}
T {@symname} -80 -76 0 0 0.2 0.2 {}
T {@name} 85 -76 0 0 0.2 0.2 {}
