# capbank: integration caps, their switches and the input prefilter

## 1. Circuit
Each gmDAC half integrates onto two cap_cmim caps in turn. While cap 1 integrates for 2 us, cap 2
holds its sample for readout (1.75 us) and is then reset (0.25 us), and the roles swap every
window. The caps are single-ended to vss, so their top plates carry the signal and their Metal5
bottom plates sit on vss. Three cells make this side of the filter.

- **capbank** holds the eight caps, 10.69 pF each at cap_typ (eight cap_cmim units of 29.8 um).
- **capswitch** holds the switches of one half. A transmission gate connects the gm output g to
  cap 1 or cap 2, another reads the held cap out onto out, and an NMOS joins the cap to a node
  m1 (m2) that the other half's cell shares. The reset of a +/- pair is therefore a switch across
  the pair, two NMOS in series, and a weak NMOS from m1 (m2) to vref sets the pair's common mode
  (design review R11). The readout switch stays closed through its cap's reset, so out is reset
  with the cap (second review, case 2).
- **prefilter** is one side's first-order input filter, a series rppd into a cap_cmim, with the
  two array halves of that side as part of its load (design review R1).

The switches of one half are listed in the following table (W/L in um, defaults).

| device | between | gate | W/L | function |
|---|---|---|---|---|
| XNI1, XPI1 (XNI2, XPI2) | g, c1 (c2) | int1, int1b (int2, int2b) | 4/0.13, 8/0.13 | integrate |
| XNO1, XPO1 (XNO2, XPO2) | c1 (c2), out | rd1, rd1b (rd2, rd2b) | 4/0.13, 8/0.13 | readout |
| XNS1 (XNS2) | c1 (c2), m1 (m2) | rst1 (rst2) | 4/0.13 | reset, half the switch across the pair |
| XNV1 (XNV2) | m1 (m2), vref | rst1 (rst2) | 0.3/1.0 | common mode to vref |

The phases of one cap are given in the following table. The control complements (int1b, rd1b)
come from the block's timing, and every edge keeps 10 ns of gap to the next switch of the cap.

| phase | length | on |
|---|---|---|
| integrate | 2 us | int |
| hold | 1.75 us | rd |
| reset | 0.25 us | rd, rst |

The ports of the three cells are listed in the following table.

| cell | ports |
|---|---|
| capbank | top[7:0] (top[2h], top[2h+1]: cap 1 and cap 2 of half h = A+, A-, B+, B-), bot |
| capswitch | g c1 c2 out m1 m2 vref int1 int1b int2 int2b rd1 rd1b rd2 rd2b rst1 rst2 vdd vss |
| prefilter | in out vss |

    python3 -m eistapcells.cells.capbank --out capbank.tcl --gds capbank.gds [--units 8 --unit-um 29.8]
    python3 -m eistapcells.cells.capswitch --out capswitch.tcl --gds capswitch.gds [--rd-wn-um 4 ...]
    python3 -m eistapcells.cells.prefilter --out prefilter.tcl --gds prefilter.gds [--r-l-um 4.4 ...]
    python3 -m eistapcells.cells.prefilter --extblock prefilter.gds

## 2. Layout
The bank is a grid of unit caps, each drawn by the kit's cap_cmim generator, in ten columns and
ten rows. The outer ring is 36 dummy units whose top plates are tied to bot. Each half's pair
takes two adjacent columns, and the pairs run A+, B+, B-, A- from the left, so that a gradient
across the bank moves path A's and path B's differential gains alike. Both units of a row belong
to one cap, and the rows run cap 1, 2, 2, 1, 2, 1, 1, 2 from the bottom. The two caps of a pair
then share one centroid, each has one edge row, and each faces the other cap or a dummy on as many
sides, so their wiring capacitance matches as well as their drawn area. One Metal5 plate (bot)
covers the whole array and is the shield between the caps and whatever lies below. Each row's
TopMetal1 strap runs to a track beside its pair (cap 1 left, cap 2 right). Every track starts at the
first real row, so both tracks of a pair have the same length, and runs to a pin at the top edge. A
vss shield on TopMetal1, tied down to the plate at every row, separates the two tracks that share a
gap.

![capbank](capbank.png)

The cells' sizes are given in the following table.

| cell | size | area |
|---|---|---|
| capbank | 362.36 x 313.16 um | 113,477 um^2 (MIM 88,804 um^2, of which dummies 31,969) |
| capswitch | 8.92 x 22.475 um | 200.5 um^2 |
| prefilter | 132.77 x 97.6 um | 12,958 um^2 |

The bank uses 51% of the kit's recommended MIM area for a chip (MIM.gR, 174,800 um^2), and the
two prefilters another 12%. The kit's DRC decks hold no rule that keeps MIM or Metal5 off active
devices or lower metals, and the arrays' wiring stops at Metal4, so the bank may sit over the gm
arrays. A scratch `signoff run --only drc` of a GDS with capbank placed over gmarray at their
origins (their overlap 362 x 160 um, made by a KLayout script that is not committed) passed with no
violation. Over the array the bank's plate adds capacitance to the enable lines on Metal4, which
is not measured here.

The switch cell stacks its reset row, a substrate tap strip, the NMOS row, a routing channel, the
PMOS row in its n-well and an n-tap strip, all on Metal1 and Metal2. c1, c2, m1, m2 and vref are
pins at the bottom edge, and g, out and the controls at the top. In the extraction of the signoff
run on commit 269af61 the g node holds 4.6 fF of wiring, to which the junctions of the two
integrate gates add. The prefilter places the rppd (bar 0, EXTBlock added to the GDS after Magic)
left of a 4 x 3 array of 29.8 um cap_cmim units, with a substrate tap under the resistor tied to
the Metal5 plate.

## 3. Limits
The bench capbank (`eistapcells/benches/capbank_bench.py`) runs on signoff's extraction of the
three cells at every corner. The bank sits on four switch cells, each half's gm output is an
ideal current source that charges each cap in turn to vref +- 0.15 V (the caps' swing), each
half's out carries 1 pF (the readout load that the block's datasheet will state), and vref is the
gm unit's trip point at the corner. Every cap starts in reset, and each cap's residual is read
after its own 0.25 us reset (design review R4). The residual is half the difference of two runs of
opposite sign, so the even-order shift of the common mode by the switches' junctions drops out.
The rows and their reasons are given in the following table.

| row | limit | reason |
|---|---|---|
| cb_ci_min, cb_ci_max | 9..12 pF | D3's range for Ci, each cap from its AC current at 100 kHz, its neighbours at AC ground |
| cb_ratio | 0.5 % | a ping-pong pair that differs by d alternates the gain of a path, an image of d/2 of a 100 kHz tone: 0.5 % is 52 dBc down, leaving the stretch spur row (45 dBc) to the gm |
| cb_carry | 1 % | R11: f3db 0.4192 MHz with 1 % on every cap (docs/coeffs.md) |
| cb_hold | 1 % | the held pair's drift while its partner integrates, from 250 ns into the hold, is a copy of the next window's partial integral in the output, the same size of error per sample as the residual |
| cb_read | 0.1 % | out within 0.1 % of the held pair 250 ns after the readout switch closes, so the next stage may sample during the remaining 1.5 us |
| cb_inj | 3 mV | a held pair's step as its integrate switch opens, at most 1 % of the 0.3 V differential swing |
| cb_pole_tt | 4..5 MHz at tt | the plan's pole (R1); the code study chose 4.5 MHz (docs/coeffs.md) |
| cb_pre_noise | 8 nV/rtHz | both sides' prefilters at 100 kHz, differential: with the gmDAC's 22.5 nV/rtHz (the code study at gamma 1) the sum is 23.9, and 18 nV/rtHz of the 30 nV/rtHz row remains for flicker and the bias |

The bench also prints each cap's Ci and residual (ci_ap1_pf .. ci_bn2_pf, carry_ap1_pct ..
carry_bn2_pct), which the block's tf takes from the same extracted cell. Measured without a limit:
the top plate's wiring (cb_cpar_top, each cap less the kit's cap_cmim
of the drawn size simulated alone), the common-mode residual that the weak switch leaves
(cb_cm_carry, which the CMFB corrects while the cap integrates), and the pole at every corner
(cb_pole). The prefilter's load is, at each corner, twice the first array's input capacitance of
a half (arr_cin_on of docs/gmarray.md), a capacitor. The tiled array's input admittance from .ac
replaces it once the tiles exist (design review M3, signoff/pending own:prefilter:array_admittance).

## 4. Measured
The figures of every corner are in docs/capbank_figures.md and docs/prefilter_figures.md,
generated from `signoff run signoff/prims.toml` on commit 269af61, where every row of the bench
passed. The residual of each cap, which the block's tf will take as each cap's carry-over (design
review R13), is listed in the following table (%, the same run).

| corner | A+ 1 | A+ 2 | A- 1 | A- 2 | B+ 1 | B+ 2 | B- 1 | B- 2 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0164 | 0.0001 | 0.0163 | 0 | 0.0164 | 0.0001 | 0.0163 | 0 |
| ss_cold | 0.0101 | 0.0006 | 0.0100 | 0.0007 | 0.0100 | 0.0006 | 0.0100 | 0.0007 |
| ss_hot | 0.0109 | 0.0000 | 0.0109 | 0.0000 | 0.0109 | 0.0000 | 0.0109 | 0.0000 |
| ff_cold | 0.0244 | 0 | 0.0244 | 0.0001 | 0.0244 | 0.0000 | 0.0244 | 0.0001 |
| ff_hot | 0.0244 | 0.0001 | 0.0243 | 0.0000 | 0.0244 | 0.0001 | 0.0243 | 0 |
| sf | 0.0162 | 0.0001 | 0.0161 | 0 | 0.0162 | 0.0001 | 0.0161 | 0 |
| fs | 0.0165 | 0.0001 | 0.0164 | 0 | 0.0165 | 0.0001 | 0.0164 | 0 |

What they say:

- **Ci** is 10.84 pF at tt, 11.90..11.91 pF at the wcs corners and 9.77..9.78 pF at the bcs
  corners, inside D3's 9..12 pF; 145 fF of it is the top plate's wiring, the same on every cap.
  At ss_cold the margin to 12 pF is 0.8 %, all of it the kit's +10 % cap corner.
- **The pairs' ratio** is 1 to the printed digits at every corner: the row pattern gives both caps
  the same edges and neighbours. The first layout (rows 1, 2, 2, 1, every track from its own first
  row, no shields between halves) gave 0.24 % in a scratch extraction.
- **The residual** after the 0.25 us reset is at most 0.024 % (ff corners), against R11's 1 %.
  Cap 1 of each half keeps more than cap 2. The bench reads cap 1 as cap 2's integrate switch
  opens beside it and cap 2 with nothing switching, which may be the cause; it is not traced.
- **The common mode** keeps 8..56 % of a common-mode sample through its reset: the weak switch
  alone resets it, as it should, and the CMFB takes the rest while the cap integrates.
- **The held pair** drifts by 0.32..0.38 % of its sample while its partner integrates a full
  sample (row 1 %), and **out** is within 0.0005 % of it 250 ns into the readout.
- **Injection** moves a held pair by at most 0.09 mV (ff_hot), 0.03 % of the differential swing.
- **The prefilter's pole** is 4.486 MHz at tt and 4.07..4.94 MHz over the corners, with the first
  array's input as its load; its noise is 3.8..5.2 nV/rtHz (row 8).

## 5. Checks by hand
The tests hold the bench's methods against hand figures at tt on the schematic netlists
(tests/test_capbank_bench.py). Each cap's Ci is 8 x (29.8^2 x 1.5 + 4 x 29.8 x 0.04) fF =
10.695 pF, and the bench gives it within 0.2%, tighter than the 0.5% that the Metal5 plate's own
capacitance to the substrate (7.136 aF/um^2, the kit's Magic extraction table) would add to a cap
whose plates were swapped. A case with its plates swapped (tests/cases/capbank_swapped.spice)
fails that comparison. A switch cell without cap 1's reset (tests/cases/capswitch_noreset.spice)
keeps 91.0% of cap 1's sample against 91.45% by hand, the share that the 1 pF readout load leaves.
The signoff run's tt figures of the prefilter were compared with a hand calculation. R is
605.3 Ohm by the kit's rppd formula plus 12 Ohm of extracted heads and vias, and C is 16.04 pF plus
the 41.94 pF load, so the pole is 1/(2 pi x 617 Ohm x 57.98 pF) = 4.45 MHz against 4.486 MHz
measured (0.9 %). The noise, sqrt(2 x 4kTR) at 300.15 K, is 4.52 nV/rtHz against 4.50 measured.

## 6. Design notes
- The switches are weakest at the top of the swing at ss_cold (about 0.56 V with VDD at 1.08 V
  and -40 C), where neither device of a gate is well on. The first readout gate (1/0.13 and
  2/0.13 um) measured 97 kOhm there, and out settled so slowly that the held pair was still
  sharing charge with it 1.5 us into the hold (cb_hold 1.07 % at ss_cold in the first signoff
  run). The readout and integrate gates are 4/0.13 and 8/0.13 um since; one gate of that size
  measured 18.7 kOhm at the same point.
- The integrate gate is in series with the gm output. Its resistance against the array's output
  resistance (about 2.3 MOhm for gm*ro 100 at 43 uS) costs about 0.8 % of the charge at the top
  of the swing at ss_cold (by hand, from the 18.7 kOhm above), and less elsewhere. The bench's
  ideal current source does not see it; the block's benches will.
- In the extraction the two caps of a pair couple by 44 fF (0.4 % of Ci), mostly where a track
  runs beside the other cap's units; this is what cb_hold measures. Tracks of different halves
  are shielded from each other.
