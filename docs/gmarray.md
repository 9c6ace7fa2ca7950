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

Tiles: 18 columns x 67 rows of gmfold (the dummy ring included), odd rows mirrored. Per column,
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

## Area

| part | um | um^2 | a unit |
|---|---|---|---|
| the whole array (signoff's box) | 609.68 x 158.29 | 96,503 | **94.6** |
| gmfold tiles, dummy ring included (18 x 67) | 555.66 x 151.09 | 83,952 | 82.3 |
| of which dummies (186 tiles) | | 12,948 | 12.7 |
| buffers, jog lanes and their power, both sides | 2 x 27.01 x 158.29 | 8,551 | 8.4 |
| output and vdd spines below the array, edges | 555.66 x 7.20 | 4,001 | 3.9 |

Measured on the GDS that `make layout` built in that CI run of commit 652f20b (its boundary,
189/4; signoff's figure gmarray.area_um2 in the same run: 96,503 um^2). The issue's figure, a half's bounding box over 255: the halves are
interleaved, so a half's share is a quarter of the array, 24,126 um^2 / 255 = **94.6 um^2 a unit,
over D3's 90** (signoff/pending own:gmarray:area). The unit alone is 69.6 um^2; the dummy ring and the 20
spare slots add 18% (82.3), so 90 leaves 7.7 um^2 a unit for buffers, spines and edges, where
they take 12.3. What
would close it, not done: the buffers in two rows under the array instead of columns beside it
(about 4,000 um^2 back by the layout's dimensions), or a narrower buffer (its 21.6 um is the
pull-down's diode chain and the inverters' fingers side by side).

## What is not measured here

The array's electrical figures are the next issue's (gm arrays measured): each segment's gm
against 16 units, the binary bits, the extracted output capacitance of a half (D3: at most 2% of
Ci), the input capacitance with all units on and off, the off array's leakage, and the same over
mismatch samples (signoff/pending own:gmarray:bench). Not estimated here either: the capacitance
of the enable lines (about 555 um of Metal4 a row, 4 rows a segment) that the buffers drive and
that counts in the supply's switching current (second review, case 3: own:afir:supply_switching).
