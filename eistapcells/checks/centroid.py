# ----------------------------------------------------------------------------
# centroid.py  Common-centroid check of the drawn gm arrays
# ----------------------------------------------------------------------------
"""The centroid checker: reads the gm array's placement back from the drawn layout (a GDS).

    python3 -m eistapcells.checks.centroid GDS --top CELL [--unit gmfold] --therm-bits T --bin-bits B

It never looks at the placer's data. The convention of the drawn layout:
1. Every instance of the unit cell (--unit) anywhere under the top cell is one slot, placed at
   the centre of its box in the top cell's frame: its boundary (189/4, Magic's FIXED_BBOX)
   where it has one, else its bounding box. The pitches in x and y are the
   smallest spacing of distinct centre coordinates; the centres must lie on that regular grid
   within 1 nm.
2. The unit cell's texts `en` and `out` on 10/25 (Metal2 text), moved by each instance, are where
   the unit's enable and output nets are probed (on Metal2).
3. Connectivity: Metal2 10/0, Via2 29/0, Metal3 30/0, Via3 49/0, Metal4 50/0, Via4 66/0, Metal5
   67/0, whole hierarchy, no other layer. Net names: the texts on 30/25, 50/25, 67/25 of the top
   cell only, each naming the net under it on Metal3, Metal4, Metal5. Two names on one net: a
   short. A probed net without a name: a floating unit.
4. en_a_<k>, en_b_<k> (k the line: 0 .. 2^T-2 the segments, then the B bits of 1, 2, ... units);
   out_ap out_an out_bp out_bn; an en on `vss` makes a dummy (its out is not looked at).
5. Each half and line must hold exactly its units (2^B a segment, 2^b a bit).
6. The centre is that of the bounding box of all unit slots, dummies too. For each half and line
   the centroid's offset (dx, dy) in pitches: segments and bits of 2 or more units |dx|, |dy| <= 1;
   a 1-unit bit |dy| <= 1 and |dx| <= the offset of that half's own column nearest the centre;
   each half's centroid |dx|, |dy| <= 1. Path A's and B's centroids are printed.
Exit status: 0 pass, 1 a failed check, 2 an input that cannot be read.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import placer
from .gdsread import InputError, layer_index, read_gds

M2, V2, M3, V3, M4, V4, M5 = (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
M2_TEXT = (10, 25)
BOUNDARY = (189, 4)                   # prBoundary: Magic's FIXED_BBOX in the GDS
NAME_TEXTS = (((30, 25), M3), ((50, 25), M4), ((67, 25), M5))
GRID_TOL_UM = 1e-3                    # 1 nm
EPS = 1e-9
HALF_OF_OUT = {f"out_{h}": h for h in placer.HALVES}
EN_RE = re.compile(r"en_([ab])_(\d+)")


@dataclass
class Unit:
    x: float                          # bbox centre, um, top frame
    y: float
    en_pts: list
    out_pts: list
    col: int = 0
    row: int = 0
    half: str | None = None
    line: int | None = None
    dummy: bool = False


@dataclass
class Report:
    cell: str
    lines: list = field(default_factory=list)
    problems: int = 0

    def add(self, text: str, ok: bool = True):
        self.lines.append(text)
        if not ok:
            self.problems += 1

    @property
    def passed(self) -> bool:
        return self.problems == 0

    def summary(self) -> str:
        if self.passed:
            return f"centroid: {self.cell} pass"
        return f"centroid: {self.cell} FAIL ({self.problems} problem{'s' * (self.problems != 1)})"

    def text(self) -> str:
        return "\n".join(self.lines + [self.summary()]) + "\n"


def _unit_labels(layout, unit_cell):
    """The unit's en and out points (unit frame, dbu) on Metal2; InputError if it has none."""
    pts = {"en": [], "out": []}
    it = kdb.RecursiveShapeIterator(layout, unit_cell, layer_index(layout, M2_TEXT))
    it.shape_flags = kdb.Shapes.STexts
    while not it.at_end():
        t = it.shape().text
        if t.string in pts:
            pts[t.string].append(it.trans() * t.trans.disp.to_p())
        it.next()
    m2 = kdb.Region(kdb.RecursiveShapeIterator(layout, unit_cell, layer_index(layout, M2)))
    for name, ps in pts.items():
        if not ps:
            raise InputError(f"unit cell {unit_cell.name} has no '{name}' label on "
                             f"{M2_TEXT[0]}/{M2_TEXT[1]}")
        for p in ps:
            probe = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            if m2.interacting(probe).is_empty():
                raise InputError(f"unit cell {unit_cell.name}: its '{name}' label at "
                                 f"({p.x * layout.dbu:.3f}, {p.y * layout.dbu:.3f}) um "
                                 "is on no Metal2")
    return pts["en"], pts["out"]


def _unit_box(layout, unit_cell) -> kdb.Box:
    """The unit's box (dbu, unit frame): its boundary on 189/4, where Magic writes a cell's
    FIXED_BBOX, else the bounding box of all it holds. A tile's diffusion and well may reach
    past its boundary unevenly, and mirrored rows would then put the centres off the grid."""
    idx = layout.find_layer(*BOUNDARY)
    if idx is not None and not unit_cell.shapes(idx).is_empty():
        return unit_cell.bbox(idx)
    return unit_cell.bbox()


def _units(layout, top, unit_cell, en_pts, out_pts):
    units = []
    box = _unit_box(layout, unit_cell)
    it = kdb.RecursiveInstanceIterator(layout, top)
    it.targets = [unit_cell.cell_index()]
    while not it.at_end():
        if it.inst_cell().cell_index() == unit_cell.cell_index():
            t = it.trans() * it.current_inst_element().specific_cplx_trans()
            # The centre in floating point: an odd box size has its centre half a dbu off the
            # grid, and rounding it would move mirrored rows by a dbu.
            b = t * box
            units.append(Unit((b.left + b.right) / 2 * layout.dbu,
                              (b.bottom + b.top) / 2 * layout.dbu,
                              [t * p for p in en_pts], [t * p for p in out_pts]))
        it.next()
    return units


def _grid(values, size):
    """(pitch, origin, problems) of coordinates meant to lie on a regular grid (um).

    The pitch is the smallest spacing of distinct coordinates (more than 1 nm apart); a spacing
    under half the unit's size (two columns of units a few nm apart: no array draws that) is a
    problem, and the pitch is then the smallest spacing that is not. Every coordinate must lie
    within 1 nm of origin + k * pitch (origin: the median residue, so one stray unit is the one
    named)."""
    vals = sorted(values)
    distinct = [vals[0]]
    for v in vals[1:]:
        if v - distinct[-1] > GRID_TOL_UM:
            distinct.append(v)
    if len(distinct) == 1:
        return size, distinct[0], []
    gaps = [(b - a, a, b) for a, b in zip(distinct, distinct[1:])]
    problems = [f"centres at {a:.4f} and {b:.4f} um are only {g:.4f} um apart, under half "
                f"the unit's {size:.3f} um" for g, a, b in gaps if g < size / 2]
    good = [g for g, _, _ in gaps if g >= size / 2]
    pitch = min(good) if good else size
    res = sorted((v - distinct[0]) - round((v - distinct[0]) / pitch) * pitch for v in distinct)
    med = res[len(res) // 2]
    origin = distinct[0] + med
    for v in distinct:
        off = (v - origin) - round((v - origin) / pitch) * pitch
        if abs(off) > GRID_TOL_UM + EPS:
            problems.append(f"centres at {v:.4f} um are {off * 1e3:+.1f} nm off the "
                            f"{pitch:.4f} um grid")
    return pitch, origin, problems


def _extract(layout, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    lay = {ld: l2n.make_layer(layer_index(layout, ld), f"{ld[0]}_{ld[1]}")
           for ld in (M2, V2, M3, V3, M4, V4, M5)}
    chain = (M2, V2, M3, V3, M4, V4, M5)
    for ld in chain:
        l2n.connect(lay[ld])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.extract_netlist()
    return l2n, lay


def _net_key(net):
    return None if net is None else (net.circuit().cell_index, net.cluster_id)


def check(gds, top: str, unit: str = "gmfold", therm_bits: int = 4,
          bin_bits: int = 4) -> Report:
    """Read the layout and check its placement; InputError if it cannot be read."""
    units_per_line = placer.line_units(therm_bits, bin_bits)
    nlines = len(units_per_line)
    layout = read_gds(gds)
    top_cell = layout.cell(top)
    if top_cell is None:
        raise InputError(f"{gds}: no cell named {top}")
    unit_cell = layout.cell(unit)
    if unit_cell is None:
        raise InputError(f"{gds}: no unit cell named {unit}")
    if unit_cell.cell_index() == top_cell.cell_index():
        raise InputError(f"{gds}: the top cell {top} is the unit cell")
    en_pts, out_pts = _unit_labels(layout, unit_cell)
    units = _units(layout, top_cell, unit_cell, en_pts, out_pts)
    if not units:
        raise InputError(f"{gds}: no instance of {unit} under {top}")

    rep = Report(top)
    dbu = layout.dbu
    ubox = _unit_box(layout, unit_cell).to_dtype(dbu)
    px, x0, xprob = _grid([u.x for u in units], ubox.width())
    py, y0, yprob = _grid([u.y for u in units], ubox.height())
    for u in units:
        u.col, u.row = round((u.x - x0) / px), round((u.y - y0) / py)
    c0, r0 = min(u.col for u in units), min(u.row for u in units)
    for u in units:
        u.col, u.row = u.col - c0, u.row - r0
    cols = 1 + max(u.col for u in units)
    rows = 1 + max(u.row for u in units)
    cx = (min(u.x for u in units) + max(u.x for u in units)) / 2
    cy = (min(u.y for u in units) + max(u.y for u in units)) / 2
    rep.add(f"centroid: {gds} top {top}, {len(units)} units of {unit}; pitch x {px:.3f} um, "
            f"y {py:.3f} um; grid {cols} columns x {rows} rows; centre ({cx:.3f}, {cy:.3f}) um")
    for axis, probs in (("x", xprob), ("y", yprob)):
        for pr in probs:
            rep.add(f"FAIL the unit centres are not on a regular grid within 1 nm in {axis}: "
                    + pr, False)
    on_grid = not (xprob or yprob)

    def where(u):
        return f"unit at ({u.x:.3f}, {u.y:.3f}) um, column {u.col} row {u.row}"

    seen = {}
    for u in units:
        seen.setdefault((u.col, u.row), []).append(u)
    for (c, r), us in sorted(seen.items()):
        if len(us) > 1 and on_grid:
            rep.add(f"FAIL {len(us)} units on one slot, column {c} row {r} "
                    f"({us[0].x:.3f}, {us[0].y:.3f}) um", False)

    # Nets and their names.
    l2n, lay = _extract(layout, top_cell)
    names = {}                                 # net key -> {name: (x, y)}
    for text_ld, metal in NAME_TEXTS:
        idx = layout.find_layer(*text_ld)
        if idx is None:
            continue
        for s in top_cell.shapes(idx).each(kdb.Shapes.STexts):
            p = s.text.trans.disp.to_p()
            key = _net_key(l2n.probe_net(lay[metal], p))
            if key is None:
                rep.add(f"note: text '{s.text.string}' on {text_ld[0]}/{text_ld[1]} at "
                        f"({p.x * dbu:.3f}, {p.y * dbu:.3f}) um is on no metal; it names nothing")
                continue
            names.setdefault(key, {}).setdefault(s.text.string, (p.x * dbu, p.y * dbu))
    for key, nm in names.items():
        if len(nm) > 1:
            (a, pa), (b, pb) = sorted(nm.items())[:2]
            more = f" (and {len(nm) - 2} more)" if len(nm) > 2 else ""
            rep.add(f"FAIL short: one net carries the names '{a}' and '{b}'{more} "
                    f"(texts at ({pa[0]:.3f}, {pa[1]:.3f}) and ({pb[0]:.3f}, {pb[1]:.3f}) um)",
                    False)

    def net_name(pts):
        """(name, problem) of the net under the unit's label points."""
        keys = {_net_key(l2n.probe_net(lay[M2], p)) for p in pts}
        if len(keys) > 1:
            return None, "is not one net: the unit's labels of that pin touch different nets"
        nm = names.get(keys.pop(), {})
        if not nm:
            return None, "has no name (a floating unit)"
        if len(nm) > 1:
            return None, "is shorted (" + ", ".join(f"'{n}'" for n in sorted(nm)) + ")"
        return next(iter(nm)), None

    for u in units:
        en, why = net_name(u.en_pts)
        if en == "vss":
            u.dummy = True
            continue
        out, why_out = net_name(u.out_pts)
        half = HALF_OF_OUT.get(out)
        m = EN_RE.fullmatch(en or "")
        line = int(m.group(2)) if m else None
        line_ok = line is not None and line < nlines
        hname = placer.HALF_NAMES[half] if half else "?"
        lname = placer.line_name(line, therm_bits, bin_bits) if line_ok else "?"
        tag = f"FAIL {hname} {lname}: {where(u)}"
        bad = False
        if en is None:
            rep.add(f"{tag}: its en net {why}", False)
            bad = True
        elif not m:
            rep.add(f"{tag}: its en net '{en}' is neither an enable line (en_a_<k>, "
                    f"en_b_<k>, k 0..{nlines - 1}) nor vss", False)
            bad = True
        elif not line_ok:
            rep.add(f"{tag}: its en net '{en}' names line {line}, outside 0..{nlines - 1}",
                    False)
            bad = True
        if out is None:
            rep.add(f"{tag}: its out net {why_out}", False)
            bad = True
        elif half is None:
            rep.add(f"{tag}: its out net '{out}' is none of "
                    + ", ".join(sorted(HALF_OF_OUT)), False)
            bad = True
        elif m and m.group(1) != half[0]:
            rep.add(f"{tag}: enable of path {m.group(1).upper()} ('{en}') but output of "
                    f"path {half[0].upper()} ('{out}')", False)
            bad = True
        if not bad:
            u.half, u.line = half, line

    # Centroids.
    def centroid(us):
        return (sum(u.x for u in us) / len(us) - cx) / px, (sum(u.y for u in us) / len(us) - cy) / py

    def fmt(d):
        return f"dx {d[0]:+7.3f} dy {d[1]:+7.3f}"

    n_dummy = sum(u.dummy for u in units)
    n_good = sum(u.half is not None for u in units)
    rep.add(f"{n_good} units in halves, {n_dummy} dummies (en on vss), "
            f"{len(units) - n_good - n_dummy} failed above")
    for h in placer.HALVES:
        hus = [u for u in units if u.half == h]
        hn = placer.HALF_NAMES[h]
        near = min((abs(u.x - cx) / px for u in hus), default=None)
        for line, want in enumerate(units_per_line):
            us = [u for u in hus if u.line == line]
            label = (f"{hn} {placer.line_name(line, therm_bits, bin_bits):<11} {len(us):4d} "
                     f"unit{'s' if len(us) != 1 else ' '}")
            if not us:
                rep.add(f"{label}  dx       - dy       -  FAIL (no unit, expected {want})", False)
                continue
            d = centroid(us)
            why = []
            if len(us) != want:
                why.append(f"{len(us)} unit{'s' * (len(us) != 1)}, expected {want}")
            note = ""
            if want == 1:
                lim_x = near
                note = f"  (dx limit {near:.3f}: {hn}'s nearest column)"
            else:
                lim_x = 1.0
            if abs(d[0]) > lim_x + EPS:
                why.append(f"|dx| {abs(d[0]):.3f} > {lim_x:.3f}")
            if abs(d[1]) > 1 + EPS:
                why.append(f"|dy| {abs(d[1]):.3f} > 1")
            rep.add(f"{label}  {fmt(d)}  " + (f"FAIL ({'; '.join(why)})" if why else "pass")
                    + note, not why)
        if hus:
            d = centroid(hus)
            why = [f"|d{a}| {abs(v):.3f} > 1" for a, v in zip("xy", d) if abs(v) > 1 + EPS]
            rep.add(f"{hn} all         {len(hus):4d} units  {fmt(d)}  "
                    + (f"FAIL ({'; '.join(why)})" if why else "pass")
                    + f"  (nearest column {near:.3f})", not why)
        else:
            rep.add(f"{hn} all            0 units  FAIL (the half has no unit)", False)
    for p in ("a", "b"):
        pus = [u for u in units if u.half in placer.PATH_HALVES[p]]
        if pus:
            rep.add(f"path {p.upper()}         {len(pus):4d} units  {fmt(centroid(pus))}")
    return rep


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", required=True, help="the array's cell")
    ap.add_argument("--unit", default="gmfold", help="the unit cell (default gmfold)")
    ap.add_argument("--therm-bits", type=int, required=True)
    ap.add_argument("--bin-bits", type=int, required=True)
    a = ap.parse_args(argv)
    try:
        placer.line_units(a.therm_bits, a.bin_bits)
    except placer.PlacementError as e:
        print(f"centroid: {e}", file=sys.stderr)
        return 2
    try:
        rep = check(a.gds, a.top, a.unit, a.therm_bits, a.bin_bits)
    except InputError as e:
        print(f"centroid: {e}", file=sys.stderr)
        print(f"centroid: {a.top} FAIL (unreadable input)")
        return 2
    sys.stdout.write(rep.text())
    return 0 if rep.passed else 1


if __name__ == "__main__":
    sys.exit(main())
