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
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -25 -15 -25 15 {}
L 4 -25 -15 -5 0 {}
L 4 -25 15 -5 0 {}
L 4 -5 -15 -5 15 {}
L 4 -5 -15 15 0 {}
L 4 -5 15 15 0 {}
L 4 -32 12 -32 22 {}
L 4 -36 22 -28 22 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in sim_pinnumber=1}
B 5 57.5 -22.5 62.5 -17.5 {name=en dir=out sim_pinnumber=2}
B 5 57.5 17.5 62.5 22.5 {name=enb dir=out sim_pinnumber=3}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout sim_pinnumber=4}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=5}
P 4 4 15 0 17.5 -2.5 20 0 17.5 2.5 {}
T {in} -37.5 -5 0 0 0.15 0.15 {}
T {en} 37.5 -25 0 1 0.15 0.15 {}
T {enb} 37.5 15 0 1 0.15 0.15 {}
T {vdd} -12.5 -37.5 0 0 0.15 0.15 {}
T {vss} -10 27.5 0 0 0.15 0.15 {}
T {@symname} -40 42.5 0 0 0.2 0.2 {}
T {@name} 5 -57.5 0 0 0.2 0.2 {}
