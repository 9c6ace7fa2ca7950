# gmarray: the gmDACs, drawn whole

The four gmDAC halves of the filter (A+, A-, B+, B-; 255 steered units each) in one array, with
a dummy row and column on every side, an enable buffer a line and path, and one output spine a
half (*eistapcells: architecture*, sections 1 and 4, D3; design review R5 and R10). Three cells
make it, each a primitive of its own in `signoff/prims.toml`:

| cell | what it is | generator |
|---|---|---|
| gmfold | gmcell_steer folded for the array: the same five devices and netlist, the series NMOS side by side | eistapcells/cells/gmfold.py |
| enbuf | the local enable buffer with a weak pull-down at its input (docs/enbuf.md) | eistapcells/cells/enbuf.py |
| gmarray | the array: gmfold tiles, enbufs, routing, spines; gmarray_3b is the same generator at 3 bits | eistapcells/cells/gmarray.py |

Ports of gmarray: `in_ap in_an in_bp in_bn out_ap out_an out_bp out_bn dump_a dump_b
en_a[18:0] en_b[18:0] vdd vddg vss`. en_a[k] is path A's enable line k in the order of
eistapcells/dac.py (k 0..14 the thermometer segments 1..15, 15..18 the bits of 1, 2, 4 and 8
units); both halves of a path share it. The units run on vddg, the buffers on vdd.

## The folded unit (gmfold)

gmcell_steer is 62.5 x 3.25 um with its two 0.15/29 um NMOS end to end (205 um^2). gmfold stands
them one above the other: XMN2 at the bottom, XMN1 on XMN2's gate contact (one poly contact strip
and one Metal2 `in` strip serve both gates), nm1 joined by a Metal1 jog at the left end; above
them XMP in an n-well with its n-tap, and outside the well the two switches. Substrate ties sit at
both ends of the NMOS rows, on the tile's edges, where the next tile's merge with them (no NMOS
diffusion is more than about 15 um from a tie; LU.b allows 20). The tile is **30.87 x 2.255 um =
69.6 um^2**; the kit's n-well and Magic's implants reach up to 0.115 um past it, which the
neighbour's identical layers absorb (signoff's area figure, the GDS extent, is 74.2 um^2 in the
CI run of commit 652f20b).

![gmfold](gmfold.png)

The tile's contract with the array (`gmfold.tile()`): rows abut every other one mirrored top to
bottom (n-well sides and NMOS sides face in turn), columns abut directly; no Metal3 or above in the
tile; each port has a Metal2 landing pad on an x track of its own (in, a second spot on in for
ties, out, dump, en, enb, vddg, vss), at least 0.6 um apart. gmcell keeps signing off at its own
size; gmfold is what the array tiles.

## Placement (eistapcells/placer.py)

One enable line a row and one half a column, chosen so that the routing stays regular:

- **Columns:** 16 (4 a half), in pairs (k, 15-k) about the centre, so every half's columns are
  centred. Among the 2,520 ways to give the 8 pairs to the halves the placer takes the one where
  path A and path B have equal second moments of column distance (170 pitch^2 each: a bowl-shaped
  gradient also moves both paths alike), then + and - as equal as the pairs allow (B+ = B- = 85;
  A+ 117, A- 53), then a column near the centre in every half: A+ columns 0, 6, 9, 15; A- 3, 5,
  10, 12; B+ 1, 7, 8, 14; B- 2, 4, 11, 13.
- **Rows:** 65. A segment (16 units a half) fills 4 rows, two pairs symmetric about the centre,
  folded so that every segment has the same mean distance from the centre; bit 8u two rows, bit 4u
  the centre row, bits 2u and 1u the rows beside it (1u in the column of its half nearest the
  centre); 20 slots left over are dummies.
- The generator refuses a size whose segments (or bits of two units or more) this scheme cannot
  put within one pitch of the centre (for example 2 thermometer bits, 1 binary bit, 2 columns a
  half, where four one-row lines put a segment 1.5 rows off).

## The centroid check (eistapcells/checks/centroid.py, `make centroid-check`)

It reads the placement back from the GDS, never from the placer: every gmfold instance is a slot
(its place the centre of its boundary, 189/4); its enable and output nets are traced from the
unit's `en` and `out` label points over Metal2..Metal5 and their vias to the names labelled in the
top cell (en_a_K, en_b_K after the buffers, out_ap .. out_bn; a unit whose en is on vss is a
dummy). It fails a unit on no named net, a short between two names, an enable of one path with the
output of the other, a count off by one, a segment or bit more than one pitch from the centre (a
1-unit bit: one row, and in x its half's nearest column), and a half more than one pitch off.

`make centroid-check` in the CI run (`.ci/run`) on a clean clone of commit 652f20b: **gmarray
passes**, 1,206 units (1,020 in halves, 186 dummies),
pitch 30.870 x 2.255 um, every one of the 60 segment lines (15 segments x 4 halves) at (0.000,
0.000) pitches, bits 8u and 4u at (0, 0), bit 2u at dy -1.000, bit 1u at dy +1.000 and dx 1.5,
2.5, 0.5, 3.5 (A+, A-, B+, B-: each half's nearest column); each half's centroid within 0.014
pitch, paths A and B both at (+0.008, -0.004). **gmarray_3b passes** (60 units, 28 in halves).
tests/test_centroid.py holds the unbalanced placements of tests/cases (a segment moved 1.125 to
1.25 pitches toward +x, -x, +y, -y: each fails naming its half and segment; one moved 0.94 pitch
passes; halves swapped: fails naming them) and broken layouts (a missing, an extra or a floating
unit, garbled names, a short: each fails; a missing file or a non-GDS: exit 2).

A swap of A+ and B+ in one side's columns of the 8-bit array moves each half by only half a pitch,
inside the limit; it is caught only through the 1-unit bit (tests/test_centroid.py,
halves_left_8bit). The limit is the issue's one pitch.

## Layout

![gmarray](gmarray.png)

(The pictures are made by `make png` from the layouts of `make layout`.)

Tiles: 18 columns x 67 rows of gmfold (the dummy ring included), every other row mirrored so
that the top dummy row is (in the 8-bit array rows 0, 2 .. 66). Per column,
Metal3 lines run the full height over the tracks of in, out, dump, vddg and vss, with a Via2 on
each unit's pad. Per row, Metal4 carries five tracks: EN and ENB of the row's line for path A,
the same for path B, and vss; each unit reaches its two tracks by Metal3 stubs from its en and enb
pads. A dummy's en, enb and in go by stubs to the vss track (in at vss holds its o at vddg with
both switches off: it draws no current); its out and dump sit on its column's lines (through two
off switches), which in the dummy columns are tied to vss. Metal5 trunks over the left dummy
column join the rows of each path A line, over the right one path B's. The 19 buffers of path A
stand left of the array, path B's right (mirrored), each near one of its line's rows: its en and
enb leave on Metal2 to two jog lanes (Metal3) and reach the row's tracks, whose Metal4 runs on to
the trunk; a second pair of lanes takes the three bit buffers that cannot sit beside their own
rows. Spines: the four inputs on the top dummy row's free Metal4 tracks, dump_a, dump_b, vddg and
vss on the bottom dummy row's; the four outputs below the array, 1.2 um apart, and vdd under them.
The outputs leave on one edge (R10) and meet the inputs only where a column's out line crosses the
in strips of its units.

The top dummy row is mirrored so that its vss track, the highest in a tile's frame, lies between
the last real row's enable tracks and the four input spines. With the other parity, the input
spine in_ap faced the en_a track of the top real row 0.575 um away along the array's width, and
signoff's extraction of the layout of commit b010207 gave 65.9 fF between en_a_0 and in_ap; in
the signoff run of edd8fce it gives none, and in_ap and in_an each carry 108.1 fF to the EN
lines and 95.8 fF to the ENB lines, which cross their column lines at right angles. In the bottom dummy row the free track nearest row 1 is tied to vss as a
shield, and dump_a, dump_b and vddg take the other three.

A guard ring (guardring, docs/guardring.md) goes round the tiles 0.6 um from their edge and is
tied to the vss spine where that crosses the ring's sides. The jog lanes start 1.6 um from the
array's edge and the output spines 1.6 um below it, both clear of the ring.

## Area

| part | um | um^2 | a unit |
|---|---|---|---|
| the whole array (signoff's box) | 610.88 x 160.13 | 97,817 | **95.9** |
| gmfold tiles, dummy ring included (18 x 67) | 555.66 x 151.09 | 83,952 | 82.3 |
| of which dummies (186 tiles) | | 12,948 | 12.7 |
| buffers, jog lanes and their power, both sides | 2 x 27.61 x 160.13 | 8,842 | 8.7 |
| guard ring, output and vdd spines below the array, edges | 555.66 x 9.04 | 5,023 | 4.9 |

Measured on the GDS that `make layout` built at commit edd8fce (its boundary, 189/4; signoff's
figure gmarray.area_um2 in the signoff run of that commit: 97,817 um^2). The issue's figure, a
half's bounding box over 255: the halves are interleaved, so a half's share is a quarter of the
array, 24,454 um^2 / 255 = **95.9 um^2 a unit, over D3's 90** (signoff/pending
own:gmarray:area). The guard ring and the room it needs added 1,314 um^2 (1.3 um^2 a unit) to
the 96,503 um^2 of the array without it. The unit alone is 69.6 um^2; the dummy ring and the 20
spare slots add 18% (82.3), so 90 leaves 7.7 um^2 a unit for buffers, spines, ring and edges,
where they take 13.6. What
would close it, not done: the buffers in two rows under the array instead of columns beside it
(about 4,000 um^2 back by the layout's dimensions), or a narrower buffer (its 21.6 um is the
pull-down's diode chain and the inverters' fingers side by side).

## Measured (bench gmarray)

`eistapcells/benches/gmarray_bench.py` measures the extracted array against its own extracted
unit (gmfold) at the same corner and bias (VDDG from tb_gmcell's constant-gm loop on that unit,
inputs at its trip point, outputs at the trip point +- 0.15 V, the integration caps' swing). Its
method, in short (the module's docstring has it whole):

- **gm of each line from one .op pair.** With every line on, two .op (input -+5 mV) give each
  unit's gm from its own out switch's current; the switch's gate net names its line and its
  source or drain net its half, read from the extracted netlist, not from the placer. The units
  are always biased and only steered, so a line's units see the same rails whether their line is
  on alone or with the others. Each half's units must add to its output's own gm within 0.5 %.
  (A dc sweep through the 21 states took more than 30 min a corner: each state change fell back
  to gmin stepping.)
- **The netlist of those .op.** The extracted array as signoff gives it took 19 min for one .op
  (130 Newton iterations at 8.2 s a factorisation: Magic's resistor network on vss, 4,185 pieces
  and 72,073 resistors with nodes of degree 600, and the coupling capacitors fill the matrix).
  The bench drops the capacitors (open at an .op) and joins the pieces of vss into its port; the
  network's drop under the units' current (12.6 Ohm x 18 uA = 0.23 mV at tt) is applied as a
  shift of every other node of the array, and the spread that joining leaves out (solved from the
  same resistors: 162..369 uV) is added to every gm error at the unit's 0.6 %/mV, so the rows
  judge the worst it could hide.
- **Capacitance** of a half's output or input: the capacitors of that net in the extracted array,
  plus, for each unit on it, the extracted unit's device part (its pin's capacitance from .ac at
  1 MHz, on and off, less the unit's own wiring on that pin).
- **Leakage** of the off array into a half's output: the units on that net (255 and the 13 spare
  slots' dummies) times the extracted unit's off current at the same levels. A first version took
  it from an .op of the whole array with every line off; at fs that .op fell back to ngspice's
  pseudo-transient and ended where the buffers drew 6.8 uA (53.9 nA of "leakage" against 0.002 at
  tt), so the bench now refuses an .op that came from that fallback, and leakage, each device's
  own, comes from the unit.

`signoff run signoff/prims.toml` on commit 100e2d8 (this machine; its verdict FAIL: the rail
bench's .op at ss_cold, and arr_leak at fs from the fallback above, both mended since):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| unit_gm_us | 0.4164 | 0.3845 | 0.3758 | 0.4633 | 0.4363 | 0.419 | 0.4105 |
| seg_gm_err_pct (row: at most 2) | 1.159 | 1.03 | 1.076 | 1.275 | 1.472 | 1.149 | 1.184 |
| seg_gm_spread_pct | 1.929 | 0.1014 | 1.021 | 3.518 | 10.81 | 0.5174 | 4.951 |
| bit_gm_err_pct (row: at most 2) | 1.427 | 1.276 | 1.318 | 1.58 | 1.817 | 1.413 | 1.463 |
| full_gm_err_pct | 1.16 | 1.031 | 1.077 | 1.276 | 1.473 | 1.149 | 1.185 |
| cout_ff (D3: at most 214) | 781.6 | 745.2 | 776.4 | 775.4 | 804.5 | 780.4 | 782.4 |
| cin_on_pf | 20.97 | 20.29 | 20.16 | 21.97 | 22.01 | 20.79 | 21.17 |
| cin_off_pf | 20.98 | 20.09 | 20.15 | 21.99 | 22.13 | 20.8 | 21.19 |
| vss_spread_uv | 246.9 | 162.2 | 271.8 | 218.5 | 368.7 | 250.1 | 242.8 |

Six fixed-seed mismatch samples at tt, the same run (rows: every sample):

| sample | seg_sigma_pct (at most 3.75) | path_gain_err_pct (at most 1) | seg_gm_err_pct |
|---|---|---|---|
| 1 | 1.762 | 0.3227 | 4.756 |
| 2 | 1.841 | 0.02635 | 1.92 |
| 3 | 0.8591 | 0.06184 | 8.183 |
| 4 | 0.8923 | 0.0834 | 5.69 |
| 5 | 0.6725 | 0.02026 | 3.388 |
| 6 | 1.754 | 0.07975 | 3.492 |

What they say:

- **Segments and bits** sit within 1.0..1.5 % of 16 (n) times the unit at every corner (the vss
  bound included), under the 2 % rows. The errors are systematic, the same in every segment: the
  array's units run about 1 % off the isolated unit (not traced to a cause here; the drops on the
  array's rails are the candidates), a gain common to every tap.
- **+ and - halves differ.** The spread column mixes the halves: with their outputs 0.3 V apart
  (the caps' swing), a unit's gm differs between the + and - halves by 1.9 % at tt and 10.8 % at
  ff_hot (7.28 against 6.53 uS a segment), within a half the segments agree to 0.01 uS. The
  unit's output resistance at ff_hot lets its gm follow its output: a gain difference between
  the + and - halves of a path that the pseudo-differential output turns into even-order error.
  Not a row here; the block's benches (tf, blocker) are where it counts.
- **Mismatch:** the segments' sigma is 0.67..1.84 % in the six samples (row: 3.75 %, D3's 15 %
  over 16 units), and the paths' gains agree within 0.32 %. seg_sigma includes the + and -
  halves' difference above (about 1 % at tt without mismatch), so it overstates the mismatch.
  seg_gm_err in the samples compares each segment with one mismatched reference unit, so it
  moves with that unit (up to 8.2 %); it is judged at the corners only.
- **Cout misses D3's 2 % of Ci** at every corner: 745..805 fF, 3.5..3.8 times the 214 fF budget
  (7.0..7.5 % of Ci), about the design review's R10 estimate of 0.8 pF. The output net's wiring
  is 194..236 fF a half (already near the budget) and each on unit adds 2.0 fF of its node o
  (0.39 fF off), 268 units a net. The arr_cout row is a stretch row while it misses; the miss is
  own:gmarray:cout. For units whose gm is flat in frequency the model puts f3db at 0.3936 MHz
  with 7 % of Ci for the design code (Code study, section 5), just above the row's 0.39. The
  drawn unit's gm is not flat (docs/gmcell_steer.md), so this margin does not hold for the
  array as drawn (pending afir:spec:f3db). Closing the capacitance needs a smaller node o (the
  switches' drains and the unit's wiring) or a cascode between the units and the output net.
- **Cin** is 20..22 pF a half, on or off alike (the steered units stay biased): 83 fF a unit
  (the plan's estimate: 68 on, 14 off for the gated unit) and 3.6 pF of input wiring. It is the
  prefilter's load: a 4.5 MHz pole on 21 pF needs about 1.7 kOhm.
- **Leakage** of the off array, the method changed after this run: with the final one (the
  extracted unit's off current times the 268 units on a net) 0.0034 nA at fs, in a run of the
  bench off signoff (`--schematic --netlist`) on that signoff run's extracted netlists; the first
  method gave 0.0020 nA at tt in the signoff run, and 53.9 nA at fs from the fallback described
  above. Row: at most 8 nA.

The enable lines' capacitance that the buffers drive, and the switching current it makes, are
not estimated (own:afir:supply_switching).

## Compute cost

The array's cost of simulation (docs/budget.md, generated by `python3 -m eistapcells.budget`):
one .op of the extracted array takes 1,120 s of one core (42 s to load it); with its capacitors
dropped and vss joined, 43 s (both scratch runs of this session on commit 4700dfe's
extraction); in the signoff run above the bench's array deck took 360 s at tt (three .op, 412
Newton iterations, every core busy). A transient of the extracted array is estimated at 17,500 s a simulated microsecond (the
unit's iteration count after an enable step times the array's 8.6 s an iteration), which puts the
plan's transient benches out of reach: see docs/budget.md.
