v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 -30 0 30 0 {}
L 4 -30 -15 30 -15 {dash=3}
L 4 -30 15 30 15 {dash=3}
L 4 0 30 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout sim_pinnumber=1}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=2}
T {a} -37.5 -10 0 0 0.15 0.15 {}
T {vss} -10 17.5 0 0 0.15 0.15 {}
T {@symname} -40 32.5 0 0 0.2 0.2 {}
T {@name} 5 -47.5 0 0 0.2 0.2 {}
