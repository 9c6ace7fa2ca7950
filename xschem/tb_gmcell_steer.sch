v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_gmcell_steer: the steered gm unit at its self-biased point, with VDDG set by an ideal constant-gm loop (gm = 1/R of a kit rppd)} -60 -760 0 0 0.5 0.5 {}
T {Stimulus
VDD = \{vdd\} (the corner's supply); every unit's en at VDD and enb at 0 unless it is off (X6..X8).
VG: the ideal VDDG rail, shared by all units, each through its own 0 V ammeter VM1..VM8.
X1: in and out tied at ntrip, the self-biased point; ETH copies V(ntrip) to nth, which also holds every unit's dump.
X2, X3: in = V(ntrip) -/+ dv, out held at V(ntrip) through VO2, VO3.
X4, X5: in = V(ntrip), out = V(ntrip) -/+ dv through VO4, VO5.
X6, X7: off (en = 0, enb = VDD: current steered to dump), in = V(ntrip) -/+ dv, out held at V(ntrip); X8 off, in = out = V(ntrip).
RREF: kit rppd, w = 0.5 um, l = 4688.37 um: 2.38 MOhm = 1/(0.42 uS) at res_typ, head resistance included;
VR puts 2 dv across it, VMR reads Iref. dv = 5 mV.} -60 160 0 0 0.3 0.3 {}
T {Measurement (control script below)
Currents are read into each unit's out (VO2..VO8) and into its vddg (VM1): an inverter sinks more as in
rises, so gm = (I(VO3) - I(VO2)) / (2 dv) is positive by construction; the script reports an error if it is not.
Loop: bisection of VG over 0.2 V .. VDD, 40 .op runs, so that I(VO3) - I(VO2) = I(VMR), i.e. gm = 1/R.
iq = I(VM1); gds = (I(VO5) - I(VO4)) / (2 dv); gm_ro = gm / gds; gm_over_i = gm / iq (push-pull total);
gm_off_ratio = |I(VO7) - I(VO6)| / (2 dv) / gm; i_off = |I(VO8)|; r_ref = 2 dv / I(VMR).
Prints: vddg_v vtrip_v gm_us iq_na gm_over_i gm_ro i_off_na gm_off_ratio r_ref_mohm.
Corners only: each difference is taken between two units, whose mismatch offsets would swamp dv.} -60 520 0 0 0.3 0.3 {}
T {Limits (signoff/prims.toml, judged by signoff at every corner on the extracted unit)
gm_us 0.35 .. 0.5; gm_over_i <= 35 /V; gm_ro >= 100 (sizing targets, architecture D3);
iq_na <= 35 (all 1020 units biased); i_off_na <= 1.0; gm_off_ratio <= 1e-3 (budgets derived in docs/gmcell_steer.md).
Run: python3 -m eistapcells.benches.gmcell_op --cell gmcell_steer --corner tt --schematic (after make netlist).} -60 830 0 0 0.3 0.3 {}
C {code_shown.sym} 1300 -500 0 0 {name=MODELS only_toplevel=true
value="* typical corner for a run from xschem; eistapcells.benches.gmcell_op replaces these lines
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
"}
C {code_shown.sym} 2600 -500 0 0 {name=NGSPICE only_toplevel=true
value="
.param dv=5m
.options reltol=1e-6 abstol=1e-16 vntol=1e-9
.control
set num_threads=1
op
let vdd_v = v(vdd)
* bounds are kept in variables: vectors made by let vanish with the next op
set lo = 0.2
set hi = \\"$&vdd_v\\"
repeat 40
  let vg_try = ($lo + $hi) / 2
  set vg_s = \\"$&vg_try\\"
  alter vg dc = $vg_s
  op
  * gm rises with VDDG: above 1/R the rail is too high
  if i(vo3) - i(vo2) > i(vmr)
    set hi = \\"$vg_s\\"
  else
    set lo = \\"$vg_s\\"
  end
end
let vg_try = ($lo + $hi) / 2
set vg_s = \\"$&vg_try\\"
alter vg dc = $vg_s
op
let dv = v(inp) - v(nth)
let gm = (i(vo3) - i(vo2)) / (2 * dv)
let iq = i(vm1)
let gds = (i(vo5) - i(vo4)) / (2 * dv)
let gm_off = (i(vo7) - i(vo6)) / (2 * dv)
if gm <= 0
  echo Error: gm is not positive: the units do not invert at this point
end
if abs((i(vo3) - i(vo2)) / i(vmr) - 1) > 1e-3
  echo Error: the constant-gm loop did not settle: VDDG at a bound of 0.2 V .. VDD
end
let vddg_v = v(vg)
let vtrip_v = v(ntrip)
let gm_us = gm * 1e6
let iq_na = iq * 1e9
let gm_over_i = gm / iq
let gm_ro = gm / gds
let i_off_na = abs(i(vo8)) * 1e9
let gm_off_ratio = abs(gm_off) / gm
let r_ref_mohm = 2 * dv / i(vmr) / 1e6
print vddg_v vtrip_v gm_us iq_na gm_over_i gm_ro i_off_na gm_off_ratio r_ref_mohm
.endc
"}
C {vsource.sym} 0 -500 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -530 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -470 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 150 -500 0 0 {name=VG value=0.6 savecurrent=false}
C {lab_pin.sym} 150 -530 0 0 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} 150 -470 0 0 {name=l4 sig_type=std_logic lab=0}
C {vcvs.sym} 340 -500 0 0 {name=ETH value=1}
C {lab_pin.sym} 340 -530 0 0 {name=l5 sig_type=std_logic lab=nth}
C {lab_pin.sym} 340 -470 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 -520 0 0 {name=l7 sig_type=std_logic lab=ntrip}
C {lab_pin.sym} 300 -480 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 500 -500 0 0 {name=VINP value=\{dv\} savecurrent=false}
C {lab_pin.sym} 500 -530 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 -470 0 0 {name=l10 sig_type=std_logic lab=nth}
C {vsource.sym} 650 -500 0 0 {name=VINM value=\{-dv\} savecurrent=false}
C {lab_pin.sym} 650 -530 0 0 {name=l11 sig_type=std_logic lab=inm}
C {lab_pin.sym} 650 -470 0 0 {name=l12 sig_type=std_logic lab=nth}
C {vsource.sym} 800 -500 0 0 {name=VR value=\{2*dv\} savecurrent=false}
C {lab_pin.sym} 800 -530 0 0 {name=l13 sig_type=std_logic lab=nr}
C {lab_pin.sym} 800 -470 0 0 {name=l14 sig_type=std_logic lab=0}
C {ammeter.sym} 950 -500 0 0 {name=VMR savecurrent=false}
C {lab_pin.sym} 950 -530 0 0 {name=l15 sig_type=std_logic lab=nr}
C {lab_pin.sym} 950 -470 0 0 {name=l16 sig_type=std_logic lab=nr1}
C {sg13g2_pr/rppd.sym} 1100 -500 0 0 {name=RREF
w=0.5e-6
l=4688.37e-6
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1100 -530 0 0 {name=l17 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1100 -470 0 0 {name=l18 sig_type=std_logic lab=0}
C {ammeter.sym} 0 -170 0 0 {name=VM1 savecurrent=false}
C {lab_pin.sym} 0 -200 0 0 {name=l19 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 -140 0 0 {name=l20 sig_type=std_logic lab=g1}
C {gmcell_steer.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 60 20 0 1 {name=l901 sig_type=std_logic lab=nth}
C {lab_pin.sym} -60 -20 0 0 {name=l21 sig_type=std_logic lab=ntrip}
C {lab_pin.sym} 60 0 0 1 {name=l22 sig_type=std_logic lab=ntrip}
C {lab_pin.sym} -60 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 20 0 0 {name=l24 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 -60 0 0 {name=l25 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 60 0 0 {name=l26 sig_type=std_logic lab=0}
C {ammeter.sym} 320 -170 0 0 {name=VM2 savecurrent=false}
C {lab_pin.sym} 320 -200 0 0 {name=l27 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 -140 0 0 {name=l28 sig_type=std_logic lab=g2}
C {gmcell_steer.sym} 320 0 0 0 {name=X2}
C {lab_pin.sym} 380 20 0 1 {name=l902 sig_type=std_logic lab=nth}
C {lab_pin.sym} 260 -20 0 0 {name=l29 sig_type=std_logic lab=inm}
C {lab_pin.sym} 380 0 0 1 {name=l30 sig_type=std_logic lab=o2}
C {lab_pin.sym} 260 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 20 0 0 {name=l32 sig_type=std_logic lab=0}
C {lab_pin.sym} 320 -60 0 0 {name=l33 sig_type=std_logic lab=g2}
C {lab_pin.sym} 320 60 0 0 {name=l34 sig_type=std_logic lab=0}
C {ammeter.sym} 470 60 0 0 {name=VO2 savecurrent=false}
C {lab_pin.sym} 470 30 0 0 {name=l35 sig_type=std_logic lab=nth}
C {lab_pin.sym} 470 90 0 0 {name=l36 sig_type=std_logic lab=o2}
C {ammeter.sym} 640 -170 0 0 {name=VM3 savecurrent=false}
C {lab_pin.sym} 640 -200 0 0 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 640 -140 0 0 {name=l38 sig_type=std_logic lab=g3}
C {gmcell_steer.sym} 640 0 0 0 {name=X3}
C {lab_pin.sym} 700 20 0 1 {name=l903 sig_type=std_logic lab=nth}
C {lab_pin.sym} 580 -20 0 0 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 0 0 1 {name=l40 sig_type=std_logic lab=o3}
C {lab_pin.sym} 580 0 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 20 0 0 {name=l42 sig_type=std_logic lab=0}
C {lab_pin.sym} 640 -60 0 0 {name=l43 sig_type=std_logic lab=g3}
C {lab_pin.sym} 640 60 0 0 {name=l44 sig_type=std_logic lab=0}
C {ammeter.sym} 790 60 0 0 {name=VO3 savecurrent=false}
C {lab_pin.sym} 790 30 0 0 {name=l45 sig_type=std_logic lab=nth}
C {lab_pin.sym} 790 90 0 0 {name=l46 sig_type=std_logic lab=o3}
C {ammeter.sym} 960 -170 0 0 {name=VM4 savecurrent=false}
C {lab_pin.sym} 960 -200 0 0 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} 960 -140 0 0 {name=l48 sig_type=std_logic lab=g4}
C {gmcell_steer.sym} 960 0 0 0 {name=X4}
C {lab_pin.sym} 1020 20 0 1 {name=l904 sig_type=std_logic lab=nth}
C {lab_pin.sym} 900 -20 0 0 {name=l49 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1020 0 0 1 {name=l50 sig_type=std_logic lab=o4}
C {lab_pin.sym} 900 0 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 20 0 0 {name=l52 sig_type=std_logic lab=0}
C {lab_pin.sym} 960 -60 0 0 {name=l53 sig_type=std_logic lab=g4}
C {lab_pin.sym} 960 60 0 0 {name=l54 sig_type=std_logic lab=0}
C {ammeter.sym} 1110 60 0 0 {name=VO4 savecurrent=false}
C {lab_pin.sym} 1110 30 0 0 {name=l55 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1110 90 0 0 {name=l56 sig_type=std_logic lab=o4}
C {ammeter.sym} 1280 -170 0 0 {name=VM5 savecurrent=false}
C {lab_pin.sym} 1280 -200 0 0 {name=l57 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 -140 0 0 {name=l58 sig_type=std_logic lab=g5}
C {gmcell_steer.sym} 1280 0 0 0 {name=X5}
C {lab_pin.sym} 1340 20 0 1 {name=l905 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1220 -20 0 0 {name=l59 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1340 0 0 1 {name=l60 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1220 0 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 20 0 0 {name=l62 sig_type=std_logic lab=0}
C {lab_pin.sym} 1280 -60 0 0 {name=l63 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1280 60 0 0 {name=l64 sig_type=std_logic lab=0}
C {ammeter.sym} 1430 60 0 0 {name=VO5 savecurrent=false}
C {lab_pin.sym} 1430 30 0 0 {name=l65 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1430 90 0 0 {name=l66 sig_type=std_logic lab=o5}
C {ammeter.sym} 1600 -170 0 0 {name=VM6 savecurrent=false}
C {lab_pin.sym} 1600 -200 0 0 {name=l67 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1600 -140 0 0 {name=l68 sig_type=std_logic lab=g6}
C {gmcell_steer.sym} 1600 0 0 0 {name=X6}
C {lab_pin.sym} 1660 20 0 1 {name=l906 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1540 -20 0 0 {name=l69 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1660 0 0 1 {name=l70 sig_type=std_logic lab=o6}
C {lab_pin.sym} 1540 0 0 0 {name=l71 sig_type=std_logic lab=0}
C {lab_pin.sym} 1540 20 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -60 0 0 {name=l73 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1600 60 0 0 {name=l74 sig_type=std_logic lab=0}
C {ammeter.sym} 1750 60 0 0 {name=VO6 savecurrent=false}
C {lab_pin.sym} 1750 30 0 0 {name=l75 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1750 90 0 0 {name=l76 sig_type=std_logic lab=o6}
C {ammeter.sym} 1920 -170 0 0 {name=VM7 savecurrent=false}
C {lab_pin.sym} 1920 -200 0 0 {name=l77 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1920 -140 0 0 {name=l78 sig_type=std_logic lab=g7}
C {gmcell_steer.sym} 1920 0 0 0 {name=X7}
C {lab_pin.sym} 1980 20 0 1 {name=l907 sig_type=std_logic lab=nth}
C {lab_pin.sym} 1860 -20 0 0 {name=l79 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1980 0 0 1 {name=l80 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1860 0 0 0 {name=l81 sig_type=std_logic lab=0}
C {lab_pin.sym} 1860 20 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -60 0 0 {name=l83 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1920 60 0 0 {name=l84 sig_type=std_logic lab=0}
C {ammeter.sym} 2070 60 0 0 {name=VO7 savecurrent=false}
C {lab_pin.sym} 2070 30 0 0 {name=l85 sig_type=std_logic lab=nth}
C {lab_pin.sym} 2070 90 0 0 {name=l86 sig_type=std_logic lab=o7}
C {ammeter.sym} 2240 -170 0 0 {name=VM8 savecurrent=false}
C {lab_pin.sym} 2240 -200 0 0 {name=l87 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2240 -140 0 0 {name=l88 sig_type=std_logic lab=g8}
C {gmcell_steer.sym} 2240 0 0 0 {name=X8}
C {lab_pin.sym} 2300 20 0 1 {name=l908 sig_type=std_logic lab=nth}
C {lab_pin.sym} 2180 -20 0 0 {name=l89 sig_type=std_logic lab=nth}
C {lab_pin.sym} 2300 0 0 1 {name=l90 sig_type=std_logic lab=o8}
C {lab_pin.sym} 2180 0 0 0 {name=l91 sig_type=std_logic lab=0}
C {lab_pin.sym} 2180 20 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -60 0 0 {name=l93 sig_type=std_logic lab=g8}
C {lab_pin.sym} 2240 60 0 0 {name=l94 sig_type=std_logic lab=0}
C {ammeter.sym} 2390 60 0 0 {name=VO8 savecurrent=false}
C {lab_pin.sym} 2390 30 0 0 {name=l95 sig_type=std_logic lab=nth}
C {lab_pin.sym} 2390 90 0 0 {name=l96 sig_type=std_logic lab=o8}
