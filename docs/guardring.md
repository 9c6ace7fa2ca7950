# guardring: substrate guard ring

## 1. Layout
The ring is a closed band of p+ substrate tap (Activ with pSD) 0.44 um wide, drawn by
`eistapcells/cells/guardring.py` round a given box at a given gap (0.6 um by default). Metal1 covers
the whole band, so the ring is closed in diffusion and in metal alike. Each side carries one column
of contacts along its middle; the columns stop 0.18 um (Cnt.b) short of the corner squares,
because Magic generates the cuts of two strips that meet in a corner too close together. With
`--nwell`, an n-tap ring (vdd) 1.0 um wide in its own n-well ring sits between the box and the
substrate ring, for boxes that hold PMOS rows. The n-well ring keeps NW.f (0.24 um) plus 0.06 um
to the substrate ring.

![guardring_nw](guardring_nw.png)

The ports are listed in the following table.

| port | layer | function |
|---|---|---|
| vss | Metal1 | the substrate ring |
| vdd | Metal1 | the n-tap ring (only with `--nwell`) |

The ring's outer edge lies `inset_um` from the box: gap plus 0.44 um, or with the n-well ring
gap plus 2.34 um (1.6 um of n-well ring, 0.3 um to the substrate ring, 0.44 um of ring). The
cell's box (FIXED_BBOX) is the ring's outer edge, so a parent places the ring by its lower-left
corner at the box's corner less the inset.

    python3 -m eistapcells.cells.guardring --out ring.tcl --gds ring.gds --box-w-um 30 --box-h-um 12 --nwell

## 2. In the gm array
gmarray draws the ring round its tiles, the dummy ring included, 0.6 um from their edge. The
tiles' n-wells reach 0.115 um past the tile edge, which leaves 0.485 um against NW.f. The ring is
tied to vss by a via stack (Via1 to Via3) on each side where the vss spine crosses it, and the
ring cell carries its own vss label. The jog lanes of the enable buffers moved out to 1.6 um
from the array's edge and the output spines down to 1.6 um below it, so that no output spine runs
over the ring's Metal1. The tiles' own substrate ties stay.

![the ring at gmarray's lower-left corner](gmarray_corner.png)

## 3. Ring check
`make ring-check` runs `eistapcells/checks/ring.py` over every built layout that holds a gm array
(gmarray and gmarray_3b). It finds each gm array as a cell that places tiles of gmfold, takes the
extent of its tiles, and looks for a loop of p+ tap under Metal1 outside any n-well whose outer
contour holds the whole extent. The loop must carry contacts along all its length (no point
farther than 1.0 um from one) and be tied to a net labelled vss through the metal layers. Each
array gets one line, and an array without such a loop gets a line saying "without a closed ring"
that names it. A layout with no gm array fails.

The locked fault no_ring (`tests/faults/no_ring.patch`) deletes the ring round gmarray in a copy
of the project. `make layout` redraws gmarray there, and `make ring-check` must then fail on it
while gmarray_3b keeps its ring. In `signoff run signoff/afir.toml` on commit edd8fce the fault
item passed: the check passed on the clean copy, and on the patched one it exited with status 2
and printed "without a closed ring" for gmarray.

## 4. Sign-off
Both sizes of the following table are cells of `signoff/prims.toml`.

| cell | box | ring | drawn size |
|---|---|---|---|
| guardring | 20 x 10 um | substrate ring | 22.08 x 12.08 um |
| guardring_nw | 30 x 12 um | n-well ring and substrate ring | 35.88 x 17.88 um |

DRC, extraction (capacitance only) and the LEF pass in `signoff run signoff/prims.toml` on commit
edd8fce, as do gmarray's DRC and LVS with the ring. The ring holds no device, so
signoff's LVS refuses its schematic ("the schematic holds no device") and the kit's KLayout LVS
reports a mismatch on an empty netlist. Both items stand in signoff/pending as tool rows. In their
place, tests/test_guardring.py extracts both rings with Magic and requires no device and vss and
vdd on two nets, and the ring check reads gmarray's ring on every run. Note that signoff's own
extraction of guardring_nw ties vdd to vss with a 1 mOhm resistor (seen in the netlist of a
scratch run); no bench reads that netlist.
