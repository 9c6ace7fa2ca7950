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
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 40 0 60 {}
L 4 -40 0 -30 0 {}
L 4 -30 0 -27.5 -5 {}
L 4 -27.5 -5 -22.5 5 {}
L 4 -22.5 5 -17.5 -5 {}
L 4 -17.5 -5 -12.5 5 {}
L 4 -12.5 5 -10 0 {}
L 4 -10 0 40 0 {}
L 4 10 0 10 10 {}
L 4 0 10 20 10 {}
L 4 0 15 20 15 {}
L 4 10 15 10 25 {}
L 4 5 25 15 25 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in sim_pinnumber=1}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=3}
T {in} -37.5 -17.5 0 0 0.15 0.15 {}
T {out} 37.5 -17.5 0 1 0.15 0.15 {}
T {vss} -10 27.5 0 0 0.15 0.15 {}
T {@symname} -40 42.5 0 0 0.2 0.2 {}
T {@name} 5 -57.5 0 0 0.2 0.2 {}
