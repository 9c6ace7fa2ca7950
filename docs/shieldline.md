# shieldline: shielded digital line

## 1. Layout
The line is a minimum-width wire (0.2 um) on one of Metal2 to Metal5, drawn by
`eistapcells/cells/shieldline.py` for a given length. A shield 0.3 um wide runs on each side of it
at 0.3 um, on the same layer, and a plate on the layer below spans the line and both shields. A row
of vias every 2 um ties each shield to the plate, so the three form one grounded trough round the
line. The line is labelled `a` at both ends, and the shields and plate are `vss`.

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
the shields and the plate are left out and the victim stays where it was, 0.9 um from the line.
The bench shield (`eistapcells/benches/shield_bench.py`) reads signoff's extraction of both
structures and sums every capacitor between the line and the victim. The row's limit follows
from an enable line's edge. A 1.32 V edge on a line that runs the 8-bit array's full width
(about 560 um) beside an output must move that output by at most 0.14 mV on Ci (10.7 pF), which
is 0.1% of its 0.15 V swing, so the coupling may be at most 2 aF/um.

RESULTS

## 3. Sign-off
shieldline, shieldline_vic and shieldline_bare are cells of `signoff/prims.toml`. DRC, extraction
(capacitance only) and the LEF of shieldline pass in signoff. The structures hold no device, so
signoff's LVS refuses their schematics ("the schematic holds no device"), and their LVS items
stand in signoff/pending as tool rows. The bench shield fails where either structure lacks the
line or the victim as a net.

## 4. In the gm array
The gm array's enable lines do not use shieldline yet. They run on Metal4 along the rows and cross
every column's in and out lines, which are on Metal3, at right angles, so a plate below them would
need the layer that the column lines use. signoff/pending holds this as own:gmarray:enable_shields.
