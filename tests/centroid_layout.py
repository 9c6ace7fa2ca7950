"""A small GDS writer for the centroid checker's tests (klayout.db, no Magic).

It draws what the array generator's convention promises (eistapcells/checks/centroid.py):
a unit cell `gmfold` (a prBoundary box 189/4, a Metal1 strip 8/0 that the checker must ignore,
Metal2 pads 10/0 with pin shapes 10/2 and the texts `en` and `out` on 10/25), placed on a grid
from a Placement (row 0 at the bottom), and in the top cell, for each unit, a Via2 (29/0) on
each of its two pads under a Metal3 pad (30/0) whose text on 30/25 names the net:
en_a_<line> / en_b_<line> and out_ap .. out_bn, a spare's en `vss` and its out left open.
"""

from pathlib import Path

import klayout.db as kdb

UNIT_W, UNIT_H = 32.0, 2.3          # um, abutted: the pitches
EN_AT, OUT_AT = (1.0, 1.15), (31.0, 1.15)


def slot_nets(slot):
    """(en, out) net names of a placement slot ((half, line) or None)."""
    if slot is None:
        return "vss", None
    half, line = slot
    return f"en_{half[0]}_{line}", f"out_{half}"


def _box(cell, layer, cx, cy, w, h):
    cell.shapes(layer).insert(kdb.DBox(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2))


def unit_cell(layout, name="gmfold", labels=("en", "out"), boundary=True, overhang=False):
    ly = layout.layer
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(ly(189, 4)).insert(kdb.DBox(0, 0, UNIT_W, UNIT_H))
    if overhang:
        # A well that reaches 0.2 um past the unit's top edge, as a drawn tile's n-well does.
        cell.shapes(ly(31, 0)).insert(kdb.DBox(0.0, UNIT_H - 1.0, UNIT_W, UNIT_H + 0.2))
    cell.shapes(ly(8, 0)).insert(kdb.DBox(0.2, 0.2, UNIT_W - 0.2, 0.6))   # not a checked layer
    for (x, y), text in zip((EN_AT, OUT_AT), labels):
        _box(cell, ly(10, 0), x, y, 1.0, 0.7)
        _box(cell, ly(10, 2), x, y, 1.0, 0.7)
        if text:
            cell.shapes(ly(10, 25)).insert(kdb.DText(text, x, y))
    return cell


def write_layout(placement, path, *, top="gmarray", unit="gmfold", omit=(), nets=None,
                 extra=(), texts=(), hier=False, labels=("en", "out"), mirror=False,
                 boundary=True, overhang=False):
    """Draw `placement` into the GDS `path`.

    omit: slots (row, col) with no unit; nets: {(row, col): (en, out)} names instead of the
    placement's (None: that pad left open, a floating net); extra: [((row, col), en, out)]
    more units at grid positions (off the grid or on a drawn slot too); texts: [((row, col),
    'en' or 'out', name)] second texts on a slot's Metal3 pad (a short); hier: each row's units
    in a cell of their own; labels: the unit cell's two texts (None or another text garbles it);
    mirror: odd rows mirrored top to bottom, as the array draws them; boundary: the unit's
    prBoundary box; overhang: a shape of the unit past its top edge.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell_u = unit_cell(layout, unit, labels, boundary, overhang)
    topc = layout.create_cell(top)
    via2, m3, m3t = layout.layer(29, 0), layout.layer(30, 0), layout.layer(30, 25)
    nets = dict(nets or {})
    units = []
    for r, row in enumerate(placement.slots):
        for c, slot in enumerate(row):
            if (r, c) not in omit:
                units.append(((r, c), nets.get((r, c), slot_nets(slot))))
    units += [(rc, (en, out)) for rc, en, out in extra]
    row_cells = {}
    for (r, c), (en, out) in units:
        x0, y0 = c * UNIT_W, r * UNIT_H
        if hier:
            if r not in row_cells:
                row_cells[r] = layout.create_cell(f"row_{r}")
                topc.insert(kdb.DCellInstArray(row_cells[r].cell_index(),
                                               kdb.DTrans(0, y0)))
            row_cells[r].insert(kdb.DCellInstArray(cell_u.cell_index(), kdb.DTrans(x0, 0)))
        elif mirror and r % 2:
            topc.insert(kdb.DCellInstArray(cell_u.cell_index(),
                                           kdb.DTrans(kdb.DTrans.M0, x0, y0 + UNIT_H)))
        else:
            topc.insert(kdb.DCellInstArray(cell_u.cell_index(), kdb.DTrans(x0, y0)))
        for (px, py), name, pin in ((EN_AT, en, "en"), (OUT_AT, out, "out")):
            if name is None:
                continue
            x, y = x0 + px, y0 + py
            _box(topc, via2, x, y, 0.2, 0.2)
            _box(topc, m3, x, y, 0.8, 0.5)
            topc.shapes(m3t).insert(kdb.DText(name, x, y))
            for (rc, p, other) in texts:
                if rc == (r, c) and p == pin:
                    topc.shapes(m3t).insert(kdb.DText(other, x + 0.2, y))
    path = Path(path)
    layout.write(str(path))
    return path
