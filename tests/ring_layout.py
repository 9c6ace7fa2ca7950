# ----------------------------------------------------------------------------
# ring_layout.py  Test layouts of the guard-ring check, text to GDS
# ----------------------------------------------------------------------------
"""Small GDS layouts for the guard-ring checker's tests, drawn with klayout.db from the text
files tests/cases/ring_*.txt. Lengths are in um. One statement a line, '#' starts a comment:

    include FILE                 the statements of another case file (same folder)
    cell NAME                    the cell that the statements below draw into
    rect LAYER X1 Y1 X2 Y2       a rectangle
    frame LAYER X1 Y1 X2 Y2 W    the four sides of a rectangular ring W wide, outer box given
    conts X1 Y1 X2 Y2 N          N contacts (0.16 um squares) centred evenly from end to end
    inst CELL X Y [NX NY DX DY]  a placement, or an array of NX x NY at pitches DX, DY
    text LAYER STRING X Y        a text

LAYER is a name of the kit (Activ, pSD, NWell, Cont, Metal1, Via1, Metal2, prBoundary), with
'.label' for datatype 25 or '.pin' for datatype 2 (Metal1.label is 8/25). A rect or frame may
name several layers, separated by commas (Activ,pSD,Metal1).
"""

from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "Activ":      (1, 0),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "prBoundary": (189, 4),
}
DATATYPES = {"label": 25, "pin": 2}
CONT_SIZE = 0.16
ARGS = {"include": 1, "cell": 1, "rect": 5, "frame": 6, "conts": 5, "inst": (3, 7), "text": 4}


class CaseError(Exception):
    """A case file that cannot be drawn."""


def _layer(layout, name):
    base, _, kind = name.partition(".")
    layer, datatype = LAYERS[base]
    return layout.layer(layer, DATATYPES[kind] if kind else datatype)


def _statements(path):
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{Path(path).name}:{number}"
        want = ARGS.get(words[0])
        counts = want if isinstance(want, tuple) else (want,)
        if want is None or len(words) - 1 not in counts:
            raise CaseError(f"{where}: cannot read '{line.strip()}'")
        if words[0] == "include":
            yield from _statements(Path(path).parent / words[1])
        else:
            yield where, words


def write_layout(case, gds):
    """Draw the case file `case` into the GDS file `gds`; returns its path."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cells = {}

    def cell(name):
        if name not in cells:
            cells[name] = layout.create_cell(name)
        return cells[name]

    current = None
    for where, (op, *args) in _statements(case):
        try:
            if op == "cell":
                current = cell(args[0])
                continue
            if current is None:
                raise CaseError("no cell yet")
            if op in ("rect", "frame"):
                x1, y1, x2, y2 = map(float, args[1:5])
                boxes = [kdb.DBox(x1, y1, x2, y2)]
                if op == "frame":
                    w = float(args[5])
                    boxes = [kdb.DBox(x1, y1, x2, y1 + w), kdb.DBox(x1, y2 - w, x2, y2),
                             kdb.DBox(x1, y1, x1 + w, y2), kdb.DBox(x2 - w, y1, x2, y2)]
                for name in args[0].split(","):
                    for box in boxes:
                        current.shapes(_layer(layout, name)).insert(box)
            elif op == "conts":
                x1, y1, x2, y2 = map(float, args[:4])
                n = int(args[4])
                shapes = current.shapes(_layer(layout, "Cont"))
                h = CONT_SIZE / 2
                for k in range(n):
                    f = k / (n - 1) if n > 1 else 0.5
                    x, y = x1 + f * (x2 - x1), y1 + f * (y2 - y1)
                    shapes.insert(kdb.DBox(x - h, y - h, x + h, y + h))
            elif op == "inst":
                x, y = float(args[1]), float(args[2])
                index = cell(args[0]).cell_index()
                if len(args) == 3:
                    current.insert(kdb.DCellInstArray(index, kdb.DTrans(x, y)))
                else:
                    nx, ny = int(args[3]), int(args[4])
                    dx, dy = float(args[5]), float(args[6])
                    current.insert(kdb.DCellInstArray(index, kdb.DTrans(x, y), kdb.DVector(dx, 0),
                                                      kdb.DVector(0, dy), nx, ny))
            elif op == "text":
                x, y = float(args[2]), float(args[3])
                current.shapes(_layer(layout, args[0])).insert(kdb.DText(args[1], x, y))
        except (KeyError, ValueError, CaseError) as e:
            raise CaseError(f"{where}: {e}") from None
    gds = Path(gds)
    layout.write(str(gds))
    return gds
