# ----------------------------------------------------------------------------
# shieldline.py  Digital line between grounded shields over a plate
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

from .. import tech, xschem
from ..magic import Rect
from . import gmcell
from .gmrail import Script

# Line layer -> (plate layer below, via between them)
STACK = {"metal2": ("metal1", "via1"),
         "metal3": ("metal2", "via2"),
         "metal4": ("metal3", "via3"),
         "metal5": ("metal4", "via4")}

# Sizes (um), SG13G2 Layout Rules chapter 5
LINE_W = 0.2            # M2.a .. M5.a
SHIELD_W = 1.0         # default: a 2-D field solve puts 0.3 um shields at 4.7 aF/um to a victim
#                       0.3 um beyond them on Metal3, 1.0 um ones at 1.6 (shield_field.py)
SHIELD_GAP = 0.3        # line to shield, over M2.b .. M5.b (0.21)
VIA = 0.2               # Magic's via region: a 0.19 cut with 0.005 each side (V1.a .. V4.a)
VIA_PITCH = 2.0
VIA_END = 0.1           # via region to the shield's end, over the 0.05 endcap (V1.c1 .. V4.c1)
LABEL = 0.2

LIMITS = {"length_um": (5.0, 2000.0), "victim_um": (0.21, 20.0), "shield_w_um": (0.3, 5.0)}


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


@dataclass(frozen=True)
class ShieldLineParams:
    """The line's length and layer; a victim line beyond one shield at victim_um; bare drops
    the shields and the plate and keeps the line and the victim where they were."""
    length_um: float = 50.0
    layer: str = "metal3"
    victim_um: float | None = None
    bare: bool = False
    shield_w_um: float = SHIELD_W
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    @property
    def ports(self) -> tuple:
        return (("a",) + (("victim",) if self.victim_um is not None else ())
                + (() if self.bare else ("vss",)))

    @property
    def plate_layer(self) -> str:
        return STACK[self.layer][0]

    @property
    def via_layer(self) -> str:
        return STACK[self.layer][1]

    @property
    def shields_um(self) -> float:
        """Width of the shields and their plate, from y = 0."""
        return tech.snap(2 * self.shield_w_um + 2 * SHIELD_GAP + LINE_W)

    @property
    def height_um(self) -> float:
        if self.victim_um is None:
            return self.shields_um
        return tech.snap(self.shields_um + self.victim_um + LINE_W)


def check_params(p) -> None:
    """Refuse another kit, a layer without its plate below, a length or victim spacing that is
    no number, out of its range or off the grid, and a bare line without a victim."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    if p.layer not in STACK:
        raise ValueError(f"layer: {p.layer!r} is not one of {', '.join(STACK)}")
    tech.check_length("length_um", p.length_um, *LIMITS["length_um"])
    tech.check_length("shield_w_um", p.shield_w_um, *LIMITS["shield_w_um"])
    if p.victim_um is not None:
        tech.check_length("victim_um", p.victim_um, *LIMITS["victim_um"])
    if not isinstance(p.bare, bool):
        raise ValueError(f"bare: {p.bare!r} must be true or false")
    if p.bare and p.victim_um is None:
        raise ValueError("bare: a line without shields needs a victim (victim_um) to couple to")


def via_xs(length_um: float) -> list:
    """Left edges of the via regions along a shield, spread evenly at about VIA_PITCH."""
    span = length_um - 2 * VIA_END - VIA
    n = max(2, round(span / VIA_PITCH) + 1)
    return [tech.snap(VIA_END + k * span / (n - 1)) for k in range(n)]


def draw(s: Script, p: ShieldLineParams) -> dict:
    """Paint the structure from the origin, the line along x; returns {port: [label Rect]}."""
    length, layer = p.length_um, p.layer
    line_y = p.shield_w_um + SHIELD_GAP
    line = _r(0, line_y, length, line_y + LINE_W)
    labels = {"a": [_r(0, line.y0, LABEL, line.y1), _r(length - LABEL, line.y0, length, line.y1)]}

    s.comment("line")
    s.paint(layer, line)

    if not p.bare:
        s.comment("shields, plate and their vias")
        lower = _r(0, 0, length, p.shield_w_um)
        upper = _r(0, p.shields_um - p.shield_w_um, length, p.shields_um)
        s.paint(p.plate_layer, _r(0, 0, length, p.shields_um))
        for shield in (lower, upper):
            s.paint(layer, shield)
            y0 = shield.y0 + (p.shield_w_um - VIA) / 2
            for x in via_xs(length):
                s.paint(p.via_layer, _r(x, y0, x + VIA, y0 + VIA))
        labels["vss"] = [_r(0, lower.y0, LABEL, lower.y1)]

    if p.victim_um is not None:
        s.comment("victim")
        y0 = p.shields_um + p.victim_um
        victim = _r(0, y0, length, y0 + LINE_W)
        s.paint(layer, victim)
        labels["victim"] = [_r(0, victim.y0, LABEL, victim.y1)]
    return labels


def layout_script(p: ShieldLineParams, cell: str = "shieldline", gds_path: str | None = None,
                  lef_path: str | None = None) -> str:
    """Magic Tcl of the cell, its box from the origin (FIXED_BBOX)."""
    s = Script(cell)
    labels = draw(s, p)
    s.lines.append(f"property FIXED_BBOX {{0 0 {p.length_um:g} {p.height_um:g}}}")
    for k, name in enumerate(p.ports, start=1):
        first, *others = labels[name]
        s.label(name, p.layer, first, port=k)
        # The far end is labelled without a port of its own, so the cell keeps one port a.
        for r in others:
            s.label(name, p.layer, r)
    return s.finish(gds_path, lef_path)


# ---- Schematic -------------------------------------------------------------------------------

PORT_DIRS = {"a": "inout", "victim": "inout", "vss": "inout"}


def options_text(p: ShieldLineParams) -> str:
    """The command-line options that give p, defaults left out."""
    d = ShieldLineParams()
    words = []
    if p.length_um != d.length_um:
        words.append(f"--length-um {p.length_um:g}")
    if p.layer != d.layer:
        words.append(f"--layer {p.layer}")
    if p.victim_um is not None:
        words.append(f"--victim-um {p.victim_um:g}")
    if p.bare:
        words.append("--bare")
    if p.shield_w_um != d.shield_w_um:
        words.append(f"--shield-w-um {p.shield_w_um:g}")
    return "".join(" " + w for w in words)


def schematic_text(p: ShieldLineParams) -> str:
    """The line holds no device: its schematic is its ports."""
    return xschem.schematic([], [(n, PORT_DIRS[n]) for n in p.ports],
                            f"generated by {xschem.GENERATOR} (python -m {xschem.GENERATOR} "
                            f"shieldline OUT.sch{options_text(p)}); do not edit")


def add_arguments(ap: argparse.ArgumentParser) -> None:
    d = ShieldLineParams()
    ap.add_argument("--length-um", dest="length_um", type=float, default=d.length_um)
    ap.add_argument("--layer", default=d.layer, help=f"line layer: {', '.join(STACK)}")
    ap.add_argument("--victim-um", dest="victim_um", type=float, default=None,
                    help="a victim line this far beyond a shield's outer edge")
    ap.add_argument("--bare", action="store_true",
                    help="no shields and no plate (needs --victim-um)")
    ap.add_argument("--shield-w-um", dest="shield_w_um", type=float, default=d.shield_w_um,
                    help="width of each side shield")
    ap.add_argument("--kit", default=d.kit)


def from_arguments(args) -> ShieldLineParams:
    return ShieldLineParams(args.length_um, args.layer, args.victim_um, args.bare,
                            args.shield_w_um, args.kit)


def main(argv=None) -> int:
    return gmcell.tcl_command(
        argv, "shieldline", add_arguments,
        lambda args: layout_script(from_arguments(args), cell=args.cell, gds_path=args.gds,
                                   lef_path=args.lef))


if __name__ == "__main__":
    sys.exit(main())
