* capswitch_noreset: the switch cell without cap 1's reset (a deliberate wrong case for
* tests/test_capbank_bench.py)
* ----------------------------------------------------------------------------
* capswitch_noreset.spice  capswitch less XNS1 and XNV1
* ----------------------------------------------------------------------------
* build/netlist/capswitch.spice at the default sizes with the lines of XNS1 (c1 to m1) and XNV1
* (m1 to vref) taken out
.subckt capswitch g c1 c2 out m1 m2 vref int1 int1b int2 int2b rd1 rd1b rd2 rd2b rst1 rst2 vdd vss
XNI1 g int1 c1 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XPI1 g int1b c1 vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XNI2 g int2 c2 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XPI2 g int2b c2 vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XNO1 c1 rd1 out vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XPO1 c1 rd1b out vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XNO2 c2 rd2 out vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XPO2 c2 rd2b out vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XNS2 c2 rst2 m2 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XNV2 m2 rst2 vref vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1
.ends
