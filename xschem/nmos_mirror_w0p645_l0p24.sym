v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 0 -40 0 {}
L 7 40 0 60 0 {}
L 7 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -35 -6 0 0 0.2 0.2 {}
T {OUT} 35 -6 0 1 0.2 0.2 {}
T {VSS} -10 22 0 0 0.2 0.2 {}
T {@symname} -40 -56 0 0 0.2 0.2 {}
T {@name} 45 -56 0 0 0.2 0.2 {}
