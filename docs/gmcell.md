# gmcell: the gm unit cell

The unary transconductor of the filter's gmDACs (*eistapcells: architecture*, section 1): a
push-pull inverter with an enable switch in each source leg, so that its current, and its gm,
follow the code (*Low-Power Highly Selective Channel Filtering Using a Transconductor-Capacitor
Analog FIR*, Sec. III-B).

    vddg -[XMPS, gate enb]- sp -[XMP, gate in]- out -[XMN1]- nm1 -[XMN2]- sn -[XMNS, gate en]- vss

Ports `in out en enb vddg vss`. The PMOS bodies are on vddg (the unit's n-well tap), the NMOS
bodies on vss (substrate taps). en is high (VDD) and enb low to switch the unit on.

## Size (provisional)

| device | model | W/L (um) | role |
|---|---|---|---|
| XMN1, XMN2 | sg13_lv_nmos | 0.15/29 each, in series (58 um in all) | inverter NMOS |
| XMP | sg13_lv_pmos | 0.15/6 | inverter PMOS |
| XMNS | sg13_lv_nmos | 0.15/0.13 | NMOS enable switch |
| XMPS | sg13_lv_pmos | 0.15/0.13 | PMOS enable switch |

This was the provisional unit of the gm unit cell issue; the unit study (docs/unit-study.md) kept
its size, and found that gated like this it cannot switch within a tap: a one-tap enable pulse
moves 1.42..1.65 times a tap's charge more than its static gm predicts, so the filter uses the
steered unit with the same inverter (docs/gmcell_steer.md). Why this size, from schematic
sweeps made while drawing it (not kept as a bench): a first candidate of NMOS 0.15/12 and PMOS
0.3/8 held gm at 0.42 uS at VDDG 0.60 V at tt, with a total gm/I of 38 /V at tt and about 50 /V at
the cold corners (over the 35 /V target of D3), and a gm*ro of about 20 at ff_hot, where its NMOS
sat at VDS of about 0.12 V, out of saturation. A longer NMOS raises the overdrive, and VDDG with
it, which cures both; the kit's Magic generator draws at most 29 um, so the NMOS is two 29 um
devices in series (`nser_n`). The enable switches are at the minimum length: at ff_hot an NMOS
switch of 0.15/0.5 leaked 3.5 nA into the output of an off unit where 0.15/0.13 leaked 0.25 nA.

## Layout

![gmcell](gmcell.png)

![gmcell, right end: the PMOS row, the output and the in bridge](gmcell_right.png)

62.21 x 3.25 um (signoff's area figure: 204.2 um^2). Two rows of horizontal devices (gate length along x) from the kit's
Magic generators, right-aligned on the output: the NMOS row (switch, then the two series devices)
above a substrate-tap strip that runs its whole length (no N+ diffusion more than 20 um from a tie,
LU.b), and the PMOS row in one n-well with a 1 um n-tap at its left. Each device has one gate
contact (top or bottom), so no lone Metal2 island is left (M2.d); the diffusion contacts carry no
vias, whose grown Metal1 pad would sit 0.16 um from the gate strip (M1.b). Pins: in, out, en, enb
on Metal2 (in is the bridge between the NMOS and PMOS gate strips; en and enb stub out below and
above), vddg and vss on Metal1 at the taps. The generator places every device from the geometry
that the kit's generator reports when drawn once (eistapcells/kitgeom.py) and checks each terminal
again when Magic runs, so a change in the kit stops `make layout` instead of misconnecting.

The shape is long and thin because of the 58 um NMOS; the array issue tiles it as it is, or the
unit study folds it. The row pitch, the tap strip and the well follow the devices' own extents, so
other sizes draw as well: `make sizes` draws three more (gmcell_n1: one 0.3/20 NMOS and a 0.5/4
PMOS; gmcell_n3: three 0.15/10 NMOS, a 1.0/8 PMOS and 0.5 um switches; gmcell_wide: 2.0/3 and 3.0/3),
and every `signoff run signoff/prims.toml` checks their DRC, LVS and extraction, and `make klvs`
the kit's LVS. The one limit of the drawing: the shorter of the NMOS and PMOS gates must be about
2.3 um or longer, to carry the bridge that joins the gates; the generator refuses shorter.

## Bench gmcell_op

xschem/tb_gmcell.sch, run by `python3 -m eistapcells.benches.gmcell_op` as a signoff command bench
on the extracted unit (R and C), at the seven corners of the block's specification. VDDG is set as
the block will set it: an ideal constant-gm loop in the testbench holds the unit's gm at 1/R of a
kit rppd resistor (2.38 MOhm at res_typ, so gm = 0.42 uS; the rppd corners, +-10%, and its
temperature coefficient move gm with them, as they will move the filter's gain). At that rail it
reads the self-biased point (in = out), the quiescent current, gm and gds by +-5 mV steps with the
output held at the trip point, and the off unit's leakage and gm.

## Rows and where their limits come from

Set from the plan before the unit was simulated: the sizing targets of *eistapcells:
architecture*, D3, and these budgets.

| row | limit | from |
|---|---|---|
| gm | 0.35 .. 0.5 uS | D3: average gmDAC gm 35..50 uS at a mean code of about 104 |
| gm_over_i | <= 35 /V | D3 and D2: blocker linearity |
| gm_ro | >= 100 | D3: charge loss through ro stays small and precorrectable |
| iq | <= 86 nA at every corner | the arrays take 60% of the 60 uA row; 416 units are on at the mean code (4 halves x 104): 0.6 x 60 uA / 416 |
| iq_tt | <= 36 nA at tt | the same share of the 25 uA target at tt: 0.6 x 25 uA / 416 |
| i_off | <= 1.0 nA | all 1020 units off draw under 1 uA, under 2% of the 60 uA row |
| gm_off | <= 1e-3 of gm | the off units of a tap add a rectangular window of 255 x gm_off over the 32 taps; at 2 MHz its response is about 0.07 of its DC, and its DC is 255/104 = 2.45 times the signal's per unit of gm_off/gm, so 1e-3 leaves it about 75 dB under the signal there |

## Figures

At every corner, extracted layout: [gmcell_figures.md](gmcell_figures.md) (generated by `make
datasheets` from the last `signoff run signoff/prims.toml`; the run and commit are named at its
top). In short, from that run: gm 0.378..0.471 uS (1/R of the rppd at its corner), gm/I at most
33.2 /V (ss_cold), gm*ro at least 174 (ff_hot), 11.6..26.2 nA a unit, VDDG 0.67..0.92 V, off
leakage at most 0.28 nA (ff_hot).

Cross-check (tests/test_bench_gmcell.py, at tt on the schematic): the bench's gm against gm_n +
gm_p built from the devices' own gm, gmb and gds at the bench's VDDG. With the switches in the
stacks the two agree within 0.2%; the inverter devices alone give 0.3% more, the switches'
degeneration.

The kit's KLayout LVS (`make klvs`, run_lvs.py --run_mode=deep, netlist from xschem's LVS mode)
matches the layout too.

## Mismatch, toggle charge, noise, the blocker

- mismatch: signoff row `mismatch`, sigma of gm over a bank's mean, 40 seeded samples at tt on the
  extracted unit, each unit against itself (eistapcells/benches/unit_mm.py): 2.1% in the run of
  docs/gmcell_figures.md, against D3's 15%;
- toggle charge and settling, noise (gamma, flicker corner), the gain change under the blocker:
  the unit study, on the schematic at every corner (docs/unit-study.md and its figures).
