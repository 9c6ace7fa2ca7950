# ----------------------------------------------------------------------------
# ring.py  Guard-ring check of the drawn gm arrays
# ----------------------------------------------------------------------------
"""The guard-ring checker: each gm array of a drawn layout must lie in a closed ptap ring.

    python3 -m eistapcells.checks.ring GDS [GDS ...] [--top CELL] [--unit NAME]

A tile is a unit cell (gmfold, or a name given with --unit) or a cell that holds exactly one
unit instance at any depth. An array is a cell that is not a tile and has a tile among its
direct instances, and its extent is the bounding box of those tile instances. The ring is a
polygon of (Activ & pSD & Metal1) - NWell whose outer contour contains the extent. Every part
of it must lie within 1.0 um of a contact inside it, and its Metal1 must be on a net that
carries a 'vss' text (any case, datatype 25 or 2 of a metal) through Metal1 to TopMetal2.
Exit status: 0 pass, 1 a failed check, 2 an input that cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from .gdsread import InputError, layer_index, read_gds

UNITS = ("gmfold",)

# Layers (GDS layer, datatype)
ACTIV      = (1, 0)
PSD        = (14, 0)
NWELL      = (31, 0)
CONT       = (6, 0)
CONDUCTORS = ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0),
              (67, 0), (125, 0), (126, 0), (133, 0), (134, 0))   # Metal1, Via1 .. TopMetal2
METAL1     = CONDUCTORS[0]
METALS     = CONDUCTORS[::2]
TEXT_TYPES = (25, 2)                    # Magic's labels, pins

CONT_REACH_UM = 1.0
DISC_SIDES    = 32                      # the reach up to 0.5 % short between its corners
VSS           = "vss"


@dataclass
class Array:
    name: str
    box: kdb.Box                        # dbu, top frame


@dataclass
class Report:
    gds: str
    lines: list = field(default_factory=list)
    arrays: int = 0
    failed: int = 0
    empty: bool = False

    def add(self, text: str, ok: bool = True):
        self.lines.append(text)
        self.arrays += 1
        self.failed += not ok

    @property
    def passed(self) -> bool:
        return not self.empty and self.failed == 0

    def summary(self) -> str:
        if self.empty:
            return f"ring: {self.gds} FAIL (no gm array)"
        noun = "array" if self.arrays == 1 else "arrays"
        if self.failed:
            return (f"ring: {self.gds} FAIL ({self.failed} of {self.arrays} {noun} "
                    "without a closed ring)")
        return f"ring: {self.gds} pass ({self.arrays} {noun})"

    def text(self) -> str:
        return "\n".join(self.lines + [self.summary()]) + "\n"


def top_cell(layout, gds, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{gds}: no cell named {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{gds}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise InputError(f"{gds}: {len(tops)} top cells ({names}); name one with --top")
    return tops[0]


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------
def gm_arrays(layout, top, units=UNITS) -> list:
    """Every array instance under `top`, top itself included, in name order."""
    # Unit instances under each cell
    counts = {}
    for index in layout.each_cell_bottom_up():
        cell = layout.cell(index)
        if cell.name in units:
            counts[index] = 1
        else:
            counts[index] = sum(inst.size() * counts[inst.cell_index] for inst in cell.each_inst())
    tiles = {index for index, n in counts.items() if n == 1}

    # Extents in each array's own frame
    extents = {}
    for index in [top.cell_index(), *top.called_cells()]:
        if index in tiles:
            continue
        box = kdb.Box()
        for inst in layout.cell(index).each_inst():
            if inst.cell_index in tiles:
                box += inst.bbox()
        if not box.empty():
            extents[index] = box

    # Placements under the top cell
    placed = {index: [] for index in extents}
    if top.cell_index() in extents:
        placed[top.cell_index()].append(kdb.ICplxTrans())
    it = kdb.RecursiveInstanceIterator(layout, top)
    it.targets = list(extents)
    while not it.at_end():
        index = it.inst_cell().cell_index()
        if index in placed:
            placed[index].append(it.trans() * it.current_inst_element().specific_cplx_trans())
        it.next()

    arrays = []
    for index, transforms in placed.items():
        name = layout.cell(index).name
        boxes = sorted((t * extents[index] for t in transforms), key=lambda b: (b.left, b.bottom))
        if len(boxes) == 1:
            arrays.append((name, 0, boxes[0]))
        else:
            arrays += [(name, k, box) for k, box in enumerate(boxes, 1)]
    return [Array(f"{name}#{k}" if k else name, box) for name, k, box in sorted(arrays)]


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------
def um(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def disc(radius):
    """A regular polygon inscribed in the circle of `radius` (dbu) about the origin."""
    steps = [2 * math.pi * k / DISC_SIDES for k in range(DISC_SIDES)]
    return kdb.Polygon([kdb.Point(round(radius * math.cos(a)), round(radius * math.sin(a)))
                        for a in steps])


def inner_point(polygon):
    """A point inside the polygon: the vertex mean of one of its trapezoids."""
    for part in polygon.decompose_trapezoids():
        corners = list(part.each_point())
        point = kdb.Point(round(sum(c.x for c in corners) / len(corners)),
                          round(sum(c.y for c in corners) / len(corners)))
        if polygon.inside(point):
            return point
    return polygon.bbox().center()


class Rings:
    """The ptap loops of one layout and the nets they are on."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.dbu = layout.dbu
        self.ptap = ((self._flat(ACTIV) & self._flat(PSD) & self._flat(METAL1))
                     - self._flat(NWELL)).merged()
        self.reach = round(CONT_REACH_UM / self.dbu)
        self.disc = disc(self.reach)
        self._l2n = None
        self.vss = set()

    def _flat(self, ld):
        return kdb.Region(kdb.RecursiveShapeIterator(self.layout, self.top,
                                                     layer_index(self.layout, ld)))

    def loops_round(self, box):
        """The ptap polygons whose outer contour contains the box, innermost first."""
        loops = []
        for polygon in self.ptap.each():
            outer = polygon.bbox()
            if not (outer.contains(box.p1) and outer.contains(box.p2)):
                continue
            hull = kdb.Polygon(list(polygon.each_point_hull()))
            if (kdb.Region(box) - kdb.Region(hull)).is_empty():
                loops.append((hull.area(), outer.left, outer.bottom, polygon))
        return [polygon for *_, polygon in sorted(loops, key=lambda loop: loop[:3])]

    def bare_spot(self, polygon):
        """Where the loop is farther than the reach from any of its contacts (None: nowhere)."""
        ring = kdb.Region(polygon)
        near = kdb.RecursiveShapeIterator(self.layout, self.top,
                                          layer_index(self.layout, CONT), ring, False)
        conts = kdb.Region(near).inside(ring)
        if conts.is_empty():
            return "the loop round it has no contact (no Cont inside it)"

        # The chamfered sizing lies inside the true reach, so it can only leave too much bare.
        # The disc (a Minkowski sum, about a second on the full array) is then used only next
        # to what is left.
        bare = ring - conts.sized(self.reach, self.reach, 0)
        if not bare.is_empty():
            nearby = conts.interacting(bare.sized(self.reach))
            bare -= nearby.minkowski_sum(self.disc)
        if bare.is_empty():
            return None
        worst = max(bare.each(), key=lambda p: (p.area(), -p.bbox().bottom, -p.bbox().left))
        return (f"the loop round it has no contact within {CONT_REACH_UM:.1f} um at "
                f"{um(inner_point(worst), self.dbu)}")

    # Nets
    # The extraction is hierarchical (a flat one takes seconds on the full array), so a net
    # that never reaches the top cell is found in a subcircuit and is the same object for every
    # placement of that cell. Keys carry the subcircuit path to tell those placements apart,
    # and floating subcircuits are kept so that every placement has a path.
    def _extract(self):
        layout, top = self.layout, self.top
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        l2n.include_floating_subcircuits = True
        self._lay = {ld: l2n.make_layer(layer_index(layout, ld), f"{ld[0]}_{ld[1]}")
                     for ld in CONDUCTORS}
        for ld in CONDUCTORS:
            l2n.connect(self._lay[ld])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            l2n.connect(self._lay[lower], self._lay[upper])
        l2n.extract_netlist()
        self._l2n = l2n

        for metal in METALS:
            for datatype in TEXT_TYPES:
                index = layout.find_layer(metal[0], datatype)
                if index is None:
                    continue
                it = kdb.RecursiveShapeIterator(layout, top, index)
                it.shape_flags = kdb.Shapes.STexts
                while not it.at_end():
                    text = it.shape().text
                    if text.string.lower() == VSS:
                        key = self.net_key(metal, it.trans() * text.trans.disp.to_p())
                        if key is not None:
                            self.vss.add(key)
                    it.next()

    def net_key(self, ld, point):
        if self._l2n is None:
            self._extract()
        path = []
        net = self._l2n.probe_net(self._lay[ld], point, path)
        if net is None:
            return None
        if None in path:
            # A placement the netlist has no subcircuit for cannot be told apart from the
            # others, so its key is its own and the net counts as untied.
            return ("unplaced", ld, point.x, point.y)
        return (tuple(sc.id() for sc in path), net.circuit().name, net.expanded_name())

    def tied(self, polygon) -> bool:
        key = self.net_key(METAL1, inner_point(polygon))
        return key is not None and key in self.vss

    def fault(self, box):
        """Why the extent has no ring (None: it has one): the faults of the loop with fewest."""
        loops = self.loops_round(box)
        if not loops:
            return "no ptap loop encloses it"
        faults = []
        for polygon in loops:
            found = []
            spot = self.bare_spot(polygon)
            if spot:
                found.append(spot)
            if not self.tied(polygon):
                found.append(f"its ring is not tied to {VSS}")
            if not found:
                return None
            faults.append(found)
        return " and ".join(min(faults, key=len))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def check(gds, top=None, units=UNITS) -> Report:
    """Check one layout; InputError if it cannot be read."""
    layout = read_gds(gds)
    cell = top_cell(layout, gds, top)
    rep = Report(str(gds))
    arrays = gm_arrays(layout, cell, units)
    if not arrays:
        rep.empty = True
        rep.lines.append(f"FAIL ring: {gds} {cell.name}: no gm array (no cell places tiles of "
                         f"{', '.join(units)})")
        return rep

    rings = Rings(layout, cell)
    for array in arrays:
        box = array.box
        where = f"{gds} {array.name} {um(box.p1, layout.dbu)}..{um(box.p2, layout.dbu)} um"
        why = rings.fault(box)
        if why is None:
            rep.add(f"ring: {where}: closed ptap ring, contacts, tied to {VSS}")
        else:
            rep.add(f"FAIL ring: {where} without a closed ring: {why}", False)
    return rep


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--top", help="the top cell (default: the layout's only top cell)")
    ap.add_argument("--unit", action="append", default=[],
                    help="another unit cell name besides " + ", ".join(UNITS) + " (repeatable)")
    a = ap.parse_args(argv)
    units = UNITS + tuple(a.unit)

    status = 0
    for gds in a.gds:
        try:
            rep = check(gds, a.top, units)
        except InputError as e:
            print(f"ring: {e}", file=sys.stderr)
            print(f"ring: {gds} FAIL (unreadable input)")
            status = 2
            continue
        sys.stdout.write(rep.text())
        if not rep.passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
