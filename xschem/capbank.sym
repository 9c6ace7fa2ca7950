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
L 7 -60 0 -40 0 {}
L 4 0 40 0 60 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 0 -20 0 -5 {}
L 4 0 5 0 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=top[7:0] dir=inout sim_pinnumber=1}
B 5 -2.5 57.5 2.5 62.5 {name=bot dir=inout sim_pinnumber=2}
T {top[7:0]} -37.5 -25 0 0 0.15 0.15 {}
T {bot} -10 27.5 0 0 0.15 0.15 {}
T {@symname} -40 42.5 0 0 0.2 0.2 {}
T {@name} 5 -57.5 0 0 0.2 0.2 {}
