# ----------------------------------------------------------------------------
# guardring.py  Closed substrate ring round a box, optional n-well ring
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

from .. import tech, xschem
from ..magic import MagicScript, Rect
from . import gmcell

# Rules of the ring (SG13G2 Layout Rules, chapter 5)
CONT = 0.16                     # Cnt.a
CNT_B = 0.18                    # Cnt.b
NW_E = tech.RULES["NW.e_encl_ntap"]
NW_F = 0.24                     # NW.f: n-well to a substrate tie
NTAP_W = tech.RULES["ntap_min_width"]

# Ring sizes (um)
PTAP_W = 0.44                   # a contact column with 0.14 of Activ and Metal1 each side
NW_MARGIN = 0.06                # over NW.e and NW.f, so that a snapped edge keeps them
LABEL = 0.3                     # side of a port label's box

LIMITS = {"box_w_um": (1.0, 2000.0), "box_h_um": (1.0, 2000.0), "gap_um": (0.3, 20.0)}


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


@dataclass(frozen=True)
class GuardRingParams:
    """The box the ring goes round, its gap to the ring, and whether an n-well ring (n-tap on
    vdd) sits between the box and the substrate ring."""
    box_w_um: float = 20.0
    box_h_um: float = 10.0
    gap_um: float = 0.6
    nwell: bool = False
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    @property
    def ports(self) -> tuple:
        return ("vss", "vdd") if self.nwell else ("vss",)

    @property
    def nwell_w_um(self) -> float:
        """The n-well ring's width: the n-tap with NW.e each side."""
        return tech.snap(NTAP_W + 2 * (NW_E + NW_MARGIN)) if self.nwell else 0.0

    @property
    def inset_um(self) -> float:
        """The ring's outer edge to the box it goes round."""
        if self.nwell:
            return tech.snap(self.gap_um + self.nwell_w_um + NW_F + NW_MARGIN + PTAP_W)
        return tech.snap(self.gap_um + PTAP_W)

    @property
    def width_um(self) -> float:
        return tech.snap(self.box_w_um + 2 * self.inset_um)

    @property
    def height_um(self) -> float:
        return tech.snap(self.box_h_um + 2 * self.inset_um)


def check_params(p) -> None:
    """Refuse another kit, a size that is no number, out of its range or off the grid."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    for name, (lo, hi) in LIMITS.items():
        tech.check_length(name, getattr(p, name), lo, hi)
    if not isinstance(p.nwell, bool):
        raise ValueError(f"nwell: {p.nwell!r} must be true or false")


def ring_sides(outer: Rect, w: float) -> list:
    """The four sides of a closed ring of width w inside outer: bottom, top, left, right."""
    return [_r(outer.x0, outer.y0, outer.x1, outer.y0 + w),
            _r(outer.x0, outer.y1 - w, outer.x1, outer.y1),
            _r(outer.x0, outer.y0, outer.x0 + w, outer.y1),
            _r(outer.x1 - w, outer.y0, outer.x1, outer.y1)]


def contact_strips(outer: Rect, w: float) -> list:
    """A contact column along the middle of each side, clear of the corner squares by Cnt.b
    (cuts of two strips that met in a corner would be generated too close)."""
    c = w / 2
    lo_x, hi_x = outer.x0 + w + CNT_B, outer.x1 - w - CNT_B
    lo_y, hi_y = outer.y0 + w + CNT_B, outer.y1 - w - CNT_B
    strips = []
    if hi_x - lo_x >= CONT:
        for y in (outer.y0 + c, outer.y1 - c):
            strips.append(_r(lo_x, y - CONT / 2, hi_x, y + CONT / 2))
    if hi_y - lo_y >= CONT:
        for x in (outer.x0 + c, outer.x1 - c):
            strips.append(_r(x - CONT / 2, lo_y, x + CONT / 2, hi_y))
    return strips


def draw(s: MagicScript, p: GuardRingParams) -> dict:
    """Paint the rings on s with the outer corner at the origin; returns {port: label Rect}."""
    W, H = p.width_um, p.height_um
    labels = {}
    outer = _r(0, 0, W, H)
    s.comment("substrate ring (vss): p+ diffusion, a contact column a side, Metal1 all round")
    for side in ring_sides(outer, PTAP_W):
        s.paint("psubdiff", side)
        s.paint("metal1", side)
    for strip in contact_strips(outer, PTAP_W):
        s.paint("psubdiffcont", strip)
    labels["vss"] = _r(W / 2 - LABEL / 2, 0.07, W / 2 + LABEL / 2, 0.07 + LABEL)
    if p.nwell:
        s.comment("n-well ring (vdd) inside it: n-tap in its n-well, Metal1 all round")
        d = tech.snap(PTAP_W + NW_F + NW_MARGIN)
        well = _r(d, d, W - d, H - d)
        for side in ring_sides(well, p.nwell_w_um):
            s.paint("nwell", side)
        e = tech.snap(NW_E + NW_MARGIN)
        tap = _r(well.x0 + e, well.y0 + e, well.x1 - e, well.y1 - e)
        for side in ring_sides(tap, NTAP_W):
            s.paint("nsubdiff", side)
            s.paint("metal1", side)
        for strip in contact_strips(tap, NTAP_W):
            s.paint("nsubdiffcont", strip)
        y = tech.snap(tap.y0 + NTAP_W / 2)
        labels["vdd"] = _r(W / 2 - LABEL / 2, y - LABEL / 2, W / 2 + LABEL / 2, y + LABEL / 2)
    return labels


def layout_script(p: GuardRingParams, cell: str = "guardring", gds_path: str | None = None,
                  lef_path: str | None = None) -> str:
    """Magic Tcl of the ring cell, its box from the origin (FIXED_BBOX)."""
    s = MagicScript(cell)
    labels = draw(s, p)
    s.lines.append(f"property FIXED_BBOX {{0 0 {p.width_um:g} {p.height_um:g}}}")
    for k, name in enumerate(p.ports, start=1):
        s.label(name, "metal1", labels[name], port=k)
    return s.finish(gds_path, lef_path)


# Schematic
PORT_DIRS = {"vss": "inout", "vdd": "inout"}


def schematic_text(p: GuardRingParams) -> str:
    """The ring holds no device: its schematic is its ports (the kit's taps are wires in LVS)."""
    flags = " --nwell" if p.nwell else ""
    title = (f"generated by {xschem.GENERATOR} (python -m {xschem.GENERATOR} guardring "
             f"OUT.sch{flags}); do not edit")
    return xschem.schematic([], [(n, PORT_DIRS[n]) for n in p.ports], title)


def add_arguments(ap: argparse.ArgumentParser) -> None:
    d = GuardRingParams()
    ap.add_argument("--box-w-um", dest="box_w_um", type=float, default=d.box_w_um)
    ap.add_argument("--box-h-um", dest="box_h_um", type=float, default=d.box_h_um)
    ap.add_argument("--gap-um", dest="gap_um", type=float, default=d.gap_um)
    ap.add_argument("--nwell", action="store_true", help="an n-well ring (vdd) inside")
    ap.add_argument("--kit", default=d.kit)


def from_arguments(args) -> GuardRingParams:
    return GuardRingParams(args.box_w_um, args.box_h_um, args.gap_um, args.nwell, args.kit)


def main(argv=None) -> int:
    return gmcell.tcl_command(
        argv, "guardring", add_arguments,
        lambda args: layout_script(from_arguments(args), cell=args.cell, gds_path=args.gds,
                                   lef_path=args.lef))


if __name__ == "__main__":
    sys.exit(main())
