v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 -20 -40 -5 -40 {}
L 4 -5 -40 10 -50 {}
L 4 15 -40 30 -40 {}
L 4 -20 0 -5 0 {}
L 4 -5 0 10 -10 {}
L 4 15 0 30 0 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=g dir=inout sim_pinnumber=1}
B 5 97.5 -22.5 102.5 -17.5 {name=c1 dir=inout sim_pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=c2 dir=inout sim_pinnumber=3}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out sim_pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=m1 dir=inout sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=m2 dir=inout sim_pinnumber=6}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vref dir=in sim_pinnumber=7}
B 5 -102.5 -72.5 -97.5 -67.5 {name=int1 dir=in sim_pinnumber=8}
B 5 -102.5 -52.5 -97.5 -47.5 {name=int1b dir=in sim_pinnumber=9}
B 5 -102.5 -32.5 -97.5 -27.5 {name=int2 dir=in sim_pinnumber=10}
B 5 -102.5 -12.5 -97.5 -7.5 {name=int2b dir=in sim_pinnumber=11}
B 5 -102.5 7.5 -97.5 12.5 {name=rd1 dir=in sim_pinnumber=12}
B 5 -102.5 27.5 -97.5 32.5 {name=rd1b dir=in sim_pinnumber=13}
B 5 -102.5 47.5 -97.5 52.5 {name=rd2 dir=in sim_pinnumber=14}
B 5 -102.5 67.5 -97.5 72.5 {name=rd2b dir=in sim_pinnumber=15}
B 5 -102.5 87.5 -97.5 92.5 {name=rst1 dir=in sim_pinnumber=16}
B 5 -102.5 107.5 -97.5 112.5 {name=rst2 dir=in sim_pinnumber=17}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout sim_pinnumber=18}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout sim_pinnumber=19}
T {g} -77.5 -115 0 0 0.15 0.15 {}
T {vref} -77.5 -95 0 0 0.15 0.15 {}
T {int1} -77.5 -75 0 0 0.15 0.15 {}
T {int1b} -77.5 -55 0 0 0.15 0.15 {}
T {int2} -77.5 -35 0 0 0.15 0.15 {}
T {int2b} -77.5 -15 0 0 0.15 0.15 {}
T {rd1} -77.5 5 0 0 0.15 0.15 {}
T {rd1b} -77.5 25 0 0 0.15 0.15 {}
T {rd2} -77.5 45 0 0 0.15 0.15 {}
T {rd2b} -77.5 65 0 0 0.15 0.15 {}
T {rst1} -77.5 85 0 0 0.15 0.15 {}
T {rst2} -77.5 105 0 0 0.15 0.15 {}
T {out} 77.5 -65 0 1 0.15 0.15 {}
T {c1} 77.5 -25 0 1 0.15 0.15 {}
T {c2} 77.5 -5 0 1 0.15 0.15 {}
T {m1} 77.5 15 0 1 0.15 0.15 {}
T {m2} 77.5 35 0 1 0.15 0.15 {}
T {vdd} -10 -127.5 0 0 0.15 0.15 {}
T {vss} -10 117.5 0 0 0.15 0.15 {}
T {@symname} -80 132.5 0 0 0.2 0.2 {}
T {@name} 5 -147.5 0 0 0.2 0.2 {}
