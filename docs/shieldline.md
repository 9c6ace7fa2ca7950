# shieldline: shielded digital line

## 1. Layout
The line is a minimum-width wire (0.2 um) on one of Metal2 to Metal5, drawn by
`eistapcells/cells/shieldline.py` for a given length. A shield runs on each side of it at 0.3 um,
on the same layer, 1.0 um wide by default (`--shield-w-um`, 0.3 to 5 um), and a plate on the layer
below spans the line and both shields. A row of vias every 2 um ties each shield to the plate, so
the three form one grounded trough round the line. The line is labelled `a` at both ends, and
the shields and plate are `vss`.

![shieldline](shieldline.png)

The ports are listed in the following table.

| port | layer | function |
|---|---|---|
| a | the line's layer | the line, one port at both ends |
| vss | the line's layer | the shields and the plate |

The line has one port and not two (a and b), because signoff does not extract a cell whose two
ports are one net. A parent joins both ends of the line to its own net.

    python3 -m eistapcells.cells.shieldline --out line.tcl --gds line.gds --length-um 200 --layer metal4

## 2. Coupling
Two coupling structures are drawn by the same generator at 50 um on Metal3. In shieldline_vic a
victim line of the same width runs 0.3 um beyond the outer edge of one shield. In shieldline_bare
the shields and the plate are left out and the victim stays where it was, 1.6 um from the line.
The bench shield (`eistapcells/benches/shield_bench.py`) sums every capacitor between the line
and the victim in signoff's extraction of both structures, and it solves the same cross-section
in two dimensions (`eistapcells/benches/shield_field.py`). The row's limit follows from an enable
line's edge. A 1.32 V edge on a line that runs the 8-bit array's full width (about 560 um) beside
an output must move that output by at most 0.14 mV on Ci (10.7 pF), which is 0.1% of its
0.15 V swing, so the coupling may be at most 2 aF/um. Both figures are held to it.

The figures of the signoff run of commit edd8fce are listed in the following table.

| figure | shielded | bare | ratio | limit |
|---|---|---|---|---|
| signoff's extraction (Magic) | 0 aF/um | 24.15 aF/um | 0 | 2 aF/um |
| 2-D field solve | 1.672 aF/um | 29.41 aF/um | 0.057 | 2 aF/um |

Magic couples a sidewall only to the shape that it faces, so a shield hides the victim from the
extraction and its figure for the shielded line is nothing. The field solve has no such blind
spot. It takes the heights and permittivities of the kit's stack (sg13g2_typ.itf, read at run
time), grounds the substrate at the bottom of the field oxide, and averages a grounded and an open
far boundary 6 um out, which move the result by 0.5% between 6 and 8 um. Alone, the grounded box
gives 1.39 aF/um and the open one 1.95, both under the limit. With 0.3 um shields it
gave 4.7 aF/um, over the limit, so the shields are 1.0 um wide. Halving its 0.02 um grid moves the
shielded figure by 0.2%.

Both methods were compared with a hand estimate at one point, 0.3 um shields with the line and
victim 0.9 um apart in the bare structure (tests/test_shieldline.py and tests/test_shield_field.py).
Parallel plates for the sidewalls plus the fringe of two coplanar strips give 56.8 aF/um. Magic's
extraction gives 43.8 aF/um (0.77 of it) and the field solve 46.2 aF/um (0.81). The field solve
meets a plain parallel-plate case within 1.2%.

## 3. Sign-off
shieldline, shieldline_vic and shieldline_bare are cells of `signoff/prims.toml`. DRC, extraction
(capacitance only) and the LEF of shieldline pass in signoff. The structures hold no device, so
signoff's LVS refuses their schematics ("the schematic holds no device"), and their LVS items
stand in signoff/pending as tool rows. The bench shield fails where either structure lacks the
line or the victim as a net.

## 4. In the gm array
The gm array's enable lines use no shieldline cell yet. They run on Metal4 along the rows and
cross every column's in and out lines, which are on Metal3, at right angles, so a plate below them
would need the layer that the column lines use. The one place where an enable line ran beside an
input, the top real row's en_a track 0.575 um from the in_ap spine along the array's width
(65.9 fF), now has the top dummy row's vss track between them (docs/gmarray.md, Layout).
signoff/pending holds the rest as own:gmarray:enable_shields.
