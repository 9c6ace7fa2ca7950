v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -25 20 -25 -20 {}
L 4 -25 -20 25 -20 {}
L 4 25 -20 25 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
B 5 77.5 -22.5 82.5 -17.5 {name=vddg dir=out sim_pinnumber=3}
B 5 -82.5 -2.5 -77.5 2.5 {name=vsen dir=inout sim_pinnumber=4}
B 5 77.5 17.5 82.5 22.5 {name=vref dir=out sim_pinnumber=5}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd_su dir=inout sim_pinnumber=6}
T {vdd} -35 -55 0 0 0.15 0.15 {}
T {vdd_su} 10 -55 0 0 0.15 0.15 {}
T {vss} -10 42.5 0 0 0.15 0.15 {}
T {vsen} -55 -5 0 0 0.15 0.15 {}
T {vddg} 55 -25 0 1 0.15 0.15 {}
T {vref} 55 15 0 1 0.15 0.15 {}
T {@symname} -60 62.5 0 0 0.2 0.2 {}
T {@name} 25 -77.5 0 0 0.2 0.2 {}
