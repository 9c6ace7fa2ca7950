# gmrail: the gm rail (VDDG constant-gm replica regulator)

The cell that makes VDDG, the supply of the filter's 1020 gm units (*eistapcells: architecture*,
D1; *design review of the plan*, R2, R9 and second round C1). It holds the gm of a replica of the
block's unit, gmcell_steer, at 1/R of a kit rppd, so that the gain Gavg*Ti/Ci follows Ti/(R*Ci),
which spreads 3.67 dB over the seven corners with rppd (docs/r2_figures.md). It also gives vref,
the units' trip point, for the CMFB and the input bias.

Ports `vdd vss vddg vsen vref vdd_su`:
- vddg: the rail, the pass device's drain; the arrays hang on it.
- vsen: the rail as the replica sees it (the replica units' supply). The block ties it to vddg at
  the arrays; the bench breaks the loop there (Middlebrook's injection).
- vref: four self-biased units on vsen, the units' trip point.
- vdd_su: the start-up circuit's supply, on its own pin so that its current once released can be
  measured; the block ties it to vdd.

## Circuit

    p --[A: 8 units]-- y --[B: 8 units]-- z          each stage loaded by R/8 (6 rppd bars) to vmid
    vmid: 4 self-biased units (the chain's centre)    vref: 4 self-biased units (the port)
    p: 4 self-biased units lifted by XMD (a PMOS from vsen, gate vmid) and XMD2 (from the bias)
    error amplifier: PMOS pair (p, z) with a cascoded NMOS mirror, output o1 on XCC (cap_cmim)
    stage 2: XM6 (gate o1) into the PMOS diode XM7, which the pass device XMP mirrors 100 times
    bias: a beta multiplier (XMB1, XMBP2, XMBN1, XMBN2 four times XMBN1) on 12 rppd bars, whose
    current makes the amplifier's gm about ln(4)/R: it follows the same rppd as the rail
    start-up: XMS1, XMS1B (PMOS, gates on vddg) against XMS2 (NMOS, gate on vddg) make s; an
    inverter (XMS3, XMS4) makes k; XMK (PMOS, gate k) pulls vddg up from vdd_su while vddg is low,
    and XMSB (gate s) pulls the bias's nb down, which starts the multiplier

How the chain senses gm. With g = 8*gm*R/8 = gm*R the gain of one stage and vt the units' trip
point, stage A gives y - vt = (vmid - vt) - g*(p - vt) and stage B z - vt = (vmid - vt) - g*(y -
vt). Then z = p exactly when g = 1, whatever vmid's offset from vt; the amplifier holds z = p, so
gm = 1/R. The sensitivity is d(z - p)/dg = 2*(p - vt) at g = 1: twice the input offset a = p - vt,
which XMD sets at about a unit's current over twice its gm, so that a follows 1/(gm/I) over the
corners and a*gm/I, which sets the chain's own nonlinearity, stays about constant. XMD2 adds a
small current from the bias so that a never collapses where VDDG is low: without it the draft had
.op solutions with a near 0, where the chain tells the amplifier nothing.

What the rail can't be made of, found on the way. The numbers in this list come from runs of
drafts while designing (schematic, at tt unless named), which are not committed; they explain the
choices, and no row rests on them. The study of the next section repeats the leakage figures.
- The compensation cap is a MIM: a 10 x 10 um thin-oxide PMOS capacitor on o1 drives 18 nA of
  gate current into o1 at ff_hot (docs/gmrail_study.md), against the amplifier's 58 nA a side:
  it broke the loop there.
- vmid and vref are separate banks: the block's input bias draws the gates' leakage from vref
  (table below); with vref also the chain's centre, that load made vref follow the rail 2.8 times
  over and turned the loop's sign.
- The amplifier's current mirror is cascoded: the plain mirror left a gain of about 50, and a
  residual of 0.9 mV at its input, 2.8% of gm at ff_cold.
- The amplifier's bias is a constant-gm cell. Fed first from VDD through long NMOS, its gm
  moved four times over the corners (its gain at 3 kHz: 73 at ss_hot, 310 at ff_cold, schematic),
  so the loop was slow at ss_hot (VDDG 3.5% short of its .op 20 us after a 1 us ramp) and, at
  ff_cold, crossed 0 dB a second time near 1 MHz with 42.7 degrees of margin (both in a signoff
  run of that draft's extracted cell, not committed):
  there the chain's common-mode response to vsen rises above its gm sensing (z follows vsen, p
  lags it behind the eight gates of stage A), and a fast amplifier lifts that shelf to 0 dB.
  With the amplifier's gm tied to 1/R the spread is gone (the figures below).

## Sizes

| device | model | W/L (um), count | role |
|---|---|---|---|
| XA, XB | gmcell_steer | 8 + 8 units | the replica stages |
| XM, XR, XP | gmcell_steer | 4 + 4 + 4 units | vmid, vref, p |
| XRA1..6, XRB1..6 | rppd | 0.5/97.4 each, 6 in series a stage | R/8 = 297.6 kOhm at typ (R = tb_gmcell's 2.38 MOhm) |
| XMD | sg13_lv_pmos | 0.15/12, m=4 | a's current, from vsen |
| XMD2 | sg13_lv_pmos | 0.15/14 | a's floor, from the bias |
| XM1, XM2 | sg13_lv_pmos | 8/4 | amplifier pair |
| XM3, XM4 / XM3C, XM4C | sg13_lv_nmos | 0.5/4 / 0.5/2 | cascoded mirror |
| XMCP, XMCN | sg13_lv_pmos, sg13_lv_nmos | 0.5/8, 0.15/20 | the cascode's bias |
| XMT | sg13_lv_pmos | 1/8 | amplifier tail |
| XCC | cap_cmim | 18.3 x 18.3 | 0.5 pF on o1, the dominant pole |
| XM6, XM7 | sg13_lv_nmos, sg13_lv_pmos | 0.5/4, 1/0.5 | stage 2 |
| XMP | sg13_lv_pmos | 5/0.5, 20 fingers | pass device |
| XMB1, XMBP2 | sg13_lv_pmos | 0.5/4 each | the bias's mirror |
| XMBN1, XMBN2 | sg13_lv_nmos | 0.5/4, 2/4 | the bias's pair (K = 4) |
| XRBB1..12 | rppd | 0.5/97.4 each, in series | the bias's R: 595 kOhm at typ |
| XMSB | sg13_lv_nmos | 0.15/1 | the bias's start |
| XMS1, XMS1B, XMS2 | sg13_lv_pmos, sg13_lv_nmos | 0.15/29 x 2, 0.15/2 | start-up detector |
| XMS3, XMS4, XMK | lv pmos, nmos, pmos | 0.15/1, 0.15/1, 1/0.5 | inverter and kick |

## The ripple choice (R9)

`python3 -m eistapcells.benches.gmrail_study` (docs/gmrail_study.md, run on commit 91a26a6, on
the schematics) runs the bench's ripple deck for ten windows at tt, ff_hot and ss_hot and reads
the last two, with three loads: the steered unit (this design), the gated unit (gmcell, the
plan's required cell) with nothing added, and the gated unit with the plan's 180 pF of
thin-oxide MOS decoupling on the rail (147 kit NMOS of 10 x 10 um, 1224 fF each at 0.8 V).

| choice | ripple (mV) | added current | added area |
|---|---|---|---|
| ballast: the steered unit keeps the rail's current constant | 0.044..0.052 | none (the units are biased anyway) | none |
| gated unit, no decoupling | 24.5..31.1 | none | none |
| gated unit with 180 pF of MOS decoupling | 1.94..2.57 (over 2 mV at ff_hot) | 1.2..2.8 uA, the capacitors' gate leakage (the rail's own current reaches 4.3 uA at ff_hot, over its 3 uA) | 0.0147 mm^2 |
| a loop fast at 1 MHz | not built: the replica's own poles sit near 1 MHz (R/8 into the next stage's gates), so a loop with gain at 1 MHz would need a replica of far smaller R and more current | | |

The choice is the ballast, which the unit study had already made: with gmcell_steer every unit
draws its current all the time and only steers it, so the code moves the rail's load by the
outputs' swing through the units' output resistance, not by their current. gmrail therefore has
no decoupling of its own. On the extracted cell the bench measures 0.20..0.26 mV at the seven
corners (below), about four times the study's schematic figure and a tenth of the limit.
Decoupling on the rail would also have added a pole to the loop (the rail's capacitance against
its load's conductance), which the compensation would have had to take in.

## Limits and where they come from

These are this design's budgets, derived from the specification's rows (*eistapcells:
architecture*, section 2) and the sizing targets (D3); signoff/prims.toml holds them.

| row | limit | from |
|---|---|---|
| rail_gm_lo, rail_gm_hi | 0.35..0.5 uS | D3's unit gm, the same as steer_gm; at the code's least (298) and most (512) units steered to out |
| rail_gm_err | <= 3 % | the gain row's 8 dB window less the 3.67 dB that R*Ci spreads over the corners with rppd (docs/r2_figures.md) leaves about 2.2 dB a side; 3% of gm is 0.26 dB of it, the rest for mismatch, carry-over and the caps |
| rail_ripple | <= 2 mV | D1 and R9: unit gm moves about 0.6% per mV of VDDG, so 2 mV is 1.2% of gm modulation at 1 MHz, where R9's table loses about 5 dB of stop (62.2 dB at 0%, 57.8 dB at 1%), well above the 45 dB row |
| rail_pm | >= 45 deg | the issue's stability budget, at every 0 dB crossing of either load |
| rail_ring | <= 10 % | "no ringing": a two-pole loop at 60 degrees of margin swings back about 9% of its first peak |
| rail_startup_fast, _slow | <= 1 % | the block usable 20 us after VDD is up (second review, case 1) |
| rail_istart | <= 50 nA | under 0.1% of the 60 uA row once released |
| rail_current | <= 3 uA | 5% of the 60 uA row |
| rail_current_tt | <= 1.5 uA | 6% of D3's 25 uA at tt, of the 7 uA that the 18.0 uA of the biased units leave (docs/gmcell_steer.md) |

## The bench

`python3 -m eistapcells.benches.gmrail_bench` (signoff's command bench gmrail, on the extracted
cell and the extracted gmcell_steer as the load; `--schematic --corner C` off signoff). Its
docstring gives the stimulus, the measurements and these limits; in short: a start-up deck
ramps VDD from 0 V in 1 us and in 100 us with every node discharged; a loop deck takes the .op at
the least and the most load and the loop gain by Middlebrook's voltage and current injection at
vsen; a ripple deck runs both paths' enable lines with the design code; a step deck steps the
load by the largest code step's current. The parts of the block that are not built yet are ideal
stand-ins in the bench: the input bias, the outputs' common mode (the CMFB) and the dump's driver,
each holding its node at vref.

Two findings about the bench itself, each now written into it:
- The draft bench copied vref onto the load's inputs and outputs (as the block's bias does at DC).
  Its .op then found unstable solutions (VDDG 0.676 V at tt, where a start-up transient reaches
  0.8014 V; the loop gain there was -12 at 10 Hz). The decks that start from a .op now hold the
  load at the level vref reached in the start-up run; the start-up rows compare that run's end
  with the .op, so a wrong .op fails them.
- The .op itself is fragile on this circuit. Tolerances tighter than ngspice's defaults (reltol
  1e-4 .. 1e-6, tb_gmcell's) ended it at ss_cold at points that break KCL (the rail's own current
  negative), and on a clean clone even the defaults failed gmin and source stepping at ss_cold,
  whose transient fallback ended at such a point. The loop deck therefore takes the .op at the
  defaults, starting (.nodeset) from where the start-up run ended, and fails where the rail's own
  current comes out negative, as at every such point seen; a wrong but consistent point fails the
  start-up rows.

## Figures at every corner

From `signoff run signoff/prims.toml` on commit c1d14eb (verdict PASS), extracted cell and
extracted load unit: docs/gmrail_figures.md, generated by `make datasheets`. In short:

- gm on the real rail 0.378..0.472 uS, and within 0.11..0.40% of the ideal loop's 1/R_tb; the
  least and the most load give the same gm to 1e-6, since steered units draw the same current
  whatever the code.
- ripple 0.20..0.26 mV under both paths' code; phase margin 105..117 degrees at a first and only
  0 dB crossing of 63..103 kHz; the largest code step's load step swings back at most 0.28% of its
  first peak.
- start-up: VDDG within 0.009% of its .op value 20 us after a 1 us ramp and within 0.0011% after a
  100 us ramp, every node discharged, at all seven corners; the start-up circuit then draws
  0.0016..25.7 nA (25.7 nA at ff_cold).
- the rail's own current 0.79..1.59 uA, 1.11 uA at tt.

What the bench does not cover: mismatch (the rail's offset moves the whole block's gain, which the
block's benches see), and VDD steps after power-up.

## Layout

![gmrail](gmrail.png)

157.41 x 99.56 um (signoff's area figure 15,672 um^2), drawn by eistapcells/cells/gmrail.py: on
the left the 12 bias bars and the 12 replica bars (rppd, 'bar 0', EXTBlock added after Magic by
the Makefile's gmrail_POST step); on the top two columns of 14 gmcell_steer instances (the
unit's own generator), mirrored in pairs so that neighbours share their substrate strip and an
enable pin; below them the PMOS rows on vdd, the n-well of XMD on vsen and that of the start-up
PMOS on vdd_su, the NMOS rows of the amplifier, the bias and the start-up; XCC at the bottom
right. Metal3 runs vertical and Metal4 horizontal in the channels between rows; vmid, p, y, z,
o1, pg, s and k are labelled for the benches' probes. `make png` draws the picture.

## Not done here

- The input bias: the gates of the 1020 units draw the current in the table above from whatever
  biases them; vref's bank cannot feed it through MOhm resistors (its output resistance is in the
  same table). The input bias is designed with the prefilter (step 5): pending
  own:afir:input_bias.
- Mismatch of the rail (the amplifier's offset, the replica's and the bars' mismatch) moves the
  gain of the whole block, not a unit against another; it is not measured here.
