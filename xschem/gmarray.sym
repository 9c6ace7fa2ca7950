v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in_ap dir=in sim_pinnumber=1}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in_an dir=in sim_pinnumber=2}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_bp dir=in sim_pinnumber=3}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=in_bn dir=in sim_pinnumber=4}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en_a[18:0] dir=in sim_pinnumber=11}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en_b[18:0] dir=in sim_pinnumber=12}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=out_ap dir=out sim_pinnumber=5}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out_an dir=out sim_pinnumber=6}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_bp dir=out sim_pinnumber=7}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=out_bn dir=out sim_pinnumber=8}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=dump_a dir=inout sim_pinnumber=9}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=dump_b dir=inout sim_pinnumber=10}
L 4 -20 -160 -20 -140 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=vdd dir=inout sim_pinnumber=13}
L 4 20 -160 20 -140 {}
B 5 17.5 -162.5 22.5 -157.5 {name=vddg dir=inout sim_pinnumber=14}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=15}
T {in_ap} -75 -105 0 0 0.15 0.15 {}
T {in_an} -75 -65 0 0 0.15 0.15 {}
T {in_bp} -75 -25 0 0 0.15 0.15 {}
T {in_bn} -75 15 0 0 0.15 0.15 {}
T {en_a[18:0]} -75 55 0 0 0.15 0.15 {}
T {en_b[18:0]} -75 95 0 0 0.15 0.15 {}
T {out_ap} 75 -105 0 1 0.15 0.15 {}
T {out_an} 75 -65 0 1 0.15 0.15 {}
T {out_bp} 75 -25 0 1 0.15 0.15 {}
T {out_bn} 75 15 0 1 0.15 0.15 {}
T {dump_a} 75 55 0 1 0.15 0.15 {}
T {dump_b} 75 95 0 1 0.15 0.15 {}
T {vdd} -30 -135 0 0 0.15 0.15 {}
T {vddg} 10 -135 0 0 0.15 0.15 {}
T {vss} -10 120 0 0 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} 5 -160 0 0 0.2 0.2 {}
