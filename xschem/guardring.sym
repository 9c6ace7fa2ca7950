v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=1}
T {vss} -10 27.5 0 0 0.15 0.15 {}
T {@symname} -40 42.5 0 0 0.2 0.2 {}
T {@name} 5 -57.5 0 0 0.2 0.2 {}
