# The unit study: which gm unit the filter uses

The study of *eistapcells: architecture*, D1 to D3, on candidate units at the seven corners of the
specification, answering the design review's findings R3 (gain rise under the blocker) and R6
(toggle charge), and the second review's case 4 (the blocker's swing). Every figure below is from
docs/unit-study_figures.md, which `python3 -m eistapcells.benches.unit_study` writes (its header
names the commit; about 3 minutes on 8 cores); the R2 figures are from docs/r2_figures.md, which
`python3 -m eistapcells.benches.r2_study` writes. Both run on the schematic with the kit's corner
libraries; signoff then holds the chosen unit's rows on its extracted layout
(docs/gmcell_steer.md).

## How each quantity is measured

| quantity | deck (eistapcells/benches/unit_study.py) | reading (eistapcells/benches/unitfig.py) |
|---|---|---|
| VDDG, vtrip, iq, gm/I, gm*ro, off leakage | the cell's own op bench (gmcell_op on tb_gmcell or tb_gmcell_steer, with the candidate's netlist): an ideal constant-gm loop holds gm at 1/R of the kit rppd (2.38 MOhm at res_typ), then +-5 mV steps | as the bench |
| white noise (gamma), flicker corner | `.noise` of the output current (held at vtrip through a 1 V/A sense), 1 Hz..1 GHz | gamma = S_floor/(4kT gm); the PSD's floor must hold within 20% for half a decade; corner where S = 2 S_floor below it |
| mismatch sigma(gm)/gm | 100 units of the corner's mismatch library (fixed seed a corner) at the corner's VDDG, each gm from its own currents at +-5 mV | sample sigma over mean |
| gain change under a sine of 40, 58, 75 mV | `.dc` of the static transfer, output held at vtrip | describing function: gm averaged over v0 + A sin(theta) against gm(v0) |
| toggle charge and settling | a one-tap (62.5 ns) enable pulse, ideal complementary 1 ns edges, on two units at vtrip +- 10 mV against two held on, watched 2.5 us; an enable step | (signal charge of the pulse)/(gm Tw 20 mV) - 1; settling to 1% of the step, and the record's last tenth must hold within 1% or the figure is refused |

58 mV is the blocker's 75 mV peak a side through the prefilter at 5.01 MHz with R and C both 10%
low (second review, case 4); the 1 dB row is applied there. The transient decks run at reltol
1e-6, abstol 1 fA, chgtol 1e-18 C: at ngspice's default tolerances a gated unit's enable step
drifted by 40% over 2 us, which the tight run shows flat to 0.1%; a transient that stops at an
edge at those tolerances (timestep too small) runs once more at reltol 2e-6, since chgtol 1e-17
let the gated units' steps drift again. A test compares the steered
unit's charge at its off edge with a hand calculation of its steering switch (half of W*L*Cox*Vov
with Vov from the switch's op, plus its gate-drain overlap charge): within a factor 0.6..1.6
(tests/test_unit_study.py).

## The required cell cannot meet D2 at any size

The plan's required cell (gmcell: enable switches in the inverter's source legs, current
proportional to the code) was tried from 0.15/1 um to the provisional 2 x 0.15/29 um NMOS
(candidates gated_*). Its toggle charge and its linearity pull apart, as D2 foresaw, and no size
meets both:

| candidate (NMOS, PMOS) | one-tap pulse excess, worst corner | gm/I worst (limit 35 /V) | gm*ro worst (limit 100) | gain change at 58 mV worst (limit 1 dB) |
|---|---|---|---|---|
| gated_l1 (0.15/1, 0.15/0.5) | 2.0% | 77.2 | 4.0 | 5.87 dB |
| gated_l4 (0.15/4, 0.15/2) | 7.3% | 67.7 | 7.6 | 2.82 dB |
| gated_l8 (0.15/8, 0.15/3) | 16.7% | 58.8 | 13.2 | 1.64 dB |
| gated_l20 (0.3/20, 0.5/4) | 72.8% | 62.4 | 39.6 | 2.31 dB |
| gated_2x29 (2 x 0.15/29, 0.15/6) | 165% | 33.3 | 174 | 0.28 dB |

A unit of 0.42 uS with gm/I at most 35 /V carries about 12 nA; at the kit's least width that takes
tens of um of channel, and a channel that long turns on and off through its own internal nodes in
hundreds of ns (the provisional unit's step settles in 460..720 ns, seven to twelve taps). The short
units switch within a tap but sit in weak inversion: their gm rises under the blocker by 2.8 to 5.9
dB at 58 mV and their gm*ro falls to 4..13 at ff_hot. So, as D2 says, the always-biased unit that
steers its output was drawn beside the required cell (gmcell_steer, docs/gmcell_steer.md), and the
block uses it; gmcell stays drawn and signed off at the provisional size.

## The steered unit

The inverter is always on; two NMOS switches steer its current to the integration node (out) or
to a dump node held at the trip point. Its channels never form or drain, so its toggle charge is
the switches' alone: the one-tap pulse excess is under 2e-5 at every corner and its step settles
in under 1 ns (figures: one-tap pulse excess, settling). Among the steered sizes:

| candidate | gm/I worst | gm*ro worst | sigma(gm)/gm worst | gain change at 58 mV worst | iq at tt | verdict |
|---|---|---|---|---|---|---|
| steer_2x20 (2 x 0.15/20, 0.15/4) | 41.0 | 102 | 3.9% | 0.63 dB | 14.1 nA | gm/I over 35 at ss_cold and ff_cold |
| steer_2x25 (2 x 0.15/25, 0.15/5) | 36.7 | 143 | 3.3% | 0.42 dB | 15.9 nA | gm/I over 35 at ss_cold |
| steer_2x29 (2 x 0.15/29, 0.15/6) | 33.4 | 173 | 3.0% | 0.29 dB | 17.6 nA | meets every limit: chosen |
| steer_l20 (0.3/20, 0.5/4) | 62.9 | 38.6 | 2.8% | 2.46 dB | 8.9 nA | weak inversion |

The chosen unit is gmcell's own inverter (2 x 0.15/29 um NMOS, 0.15/6 um PMOS) with two 0.15/0.13 um
steering switches, so gmcell keeps its size. At every corner: gm/I 17.7..33.4 /V, gm*ro 173..458,
sigma(gm)/gm 1.8..3.0% (far under D3's 15%), gain change 0.02..0.29 dB at 58 mV and 0.04..0.49 dB
at 75 mV, gamma 1.13..1.20, flicker corner 6.8..7.7 kHz.

What it costs, and what the block must carry:
- current: every unit is biased all the time, 1020 x 17.6 nA = 18.0 uA at tt and 26.6 uA at ff_hot.
  The 60 uA row holds; D3's 25 uA target at tt leaves 7 uA for the CMFB, the rail and the enable
  buffers (listed in signoff/pending, own:afir:supply_tt_target).
- the output node: a unit joining the integration node brings its own output capacitance, which sat
  at the dump's voltage: 0.67..0.87 fF a unit on the schematic (figure: output capacitance joining
  at the on edge). The design code has 334 units joining a window in each half, so about 0.26 pF
  shares its charge with the 10.7 pF cap over a window; the model carries it (share_f of
  eistapcells/model.py) and signoff measures it on the extracted unit (steer_c_share).
- noise: gamma 1.16 at tt puts the model's gmDAC-only estimate at about 25 nV/rtHz (docs/coeffs.md,
  section 6, at gamma 1.0 to 1.5), under the 30 nV/rtHz row but over D3's 20 nV/rtHz target.
- the output's swing: with the output 150 mV off the trip point the unit keeps 0.90 of its gm at
  ff_hot and 0.95..1.00 elsewhere (figure: gm with the output 150 mV off vtrip), which bounds the
  integration node's useful swing.
- the steering switches are NMOS only: at ss_cold the on switch has 85 mV of overdrive with its
  node at vtrip (sw_vgt_v in the study's results); it carries nA, which weak inversion does, but
  the block's benches must watch it at the integration node's highest voltage.

## R2: the reference resistor

With the ideal loop holding gm at 1/R, the gain factor Ti/(R*Ci) spreads over the seven corners by
3.67 dB with rppd (16.25..19.91 dB around 18.00 dB at tt) and by 8.66 dB with rhigh (13.92..22.58
dB, out of the 14..22 dB row at both ends); Ci is the corner's simulated cap_cmim (9.64..11.78 pF for
10.71 pF at tt). The rail's reference stays rppd (docs/r2_figures.md).
