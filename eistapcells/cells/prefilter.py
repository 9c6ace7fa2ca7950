# ----------------------------------------------------------------------------
# prefilter.py  Input prefilter of one side: rppd into cap_cmim
# ----------------------------------------------------------------------------
import argparse
import math
import numbers
import sys
import tempfile
from dataclasses import dataclass

from .. import kitgeom, tech, xschem
from ..magic import Rect
from . import gmcell
from .gmrail import Script, add_extblock

PORTS = ("in", "out", "vss")
PORT_DIRS = {"in": "in", "out": "out", "vss": "inout"}

# Generator limits of the kit (ihp-sg13g2-res.tcl, ihp-sg13g2-cap.tcl)
RPPD_MIN_UM = 0.5
UNIT_LIMITS_UM = (2.0, 30.0)
COUNT_LIMITS = (1, 8)

# cap_cmim of the cap_typ model card
CMIM_AREA_F = 1.5e-15           # per um^2
CMIM_PERIM_F = 0.04e-15         # per um of edge
ARRAY_INPUT_F = 42e-12          # input of the two gm array halves of a side


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _box(x, y, hw, hh) -> Rect:
    return _r(x - hw, y - hh, x + hw, y + hh)


def _check_size(name: str, value, lo: float, hi: float | None) -> None:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a finite number")
    if value < lo or (hi is not None and value > hi):
        span = f"{lo}..{hi} um" if hi is not None else f"at least {lo} um"
        raise ValueError(f"{name}: {value} um is outside the kit's range, {span}")
    if not tech.on_grid(value):
        raise ValueError(f"{name}: {value} um is off the {tech.GRID_UM} um manufacturing grid")


def check_params(p) -> None:
    """Refuse another kit, a size off the kit's generator range or the grid, and a unit count
    that is no whole number in 1..8."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    _check_size("r_w_um", p.r_w_um, RPPD_MIN_UM, None)
    _check_size("r_l_um", p.r_l_um, RPPD_MIN_UM, None)
    _check_size("unit_um", p.unit_um, *UNIT_LIMITS_UM)
    lo, hi = COUNT_LIMITS
    for name in ("nx", "ny"):
        value = getattr(p, name)
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) \
                or not lo <= value <= hi:
            raise ValueError(f"{name}: {value!r} must be a whole number in {lo}..{hi}")


@dataclass(frozen=True)
class PrefilterParams:
    """The series rppd (um) and the cap: nx by ny square units of unit_um a side."""
    r_w_um: float = 2.0
    r_l_um: float = 4.4
    unit_um: float = 29.8
    nx: int = 4
    ny: int = 3
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    @property
    def units(self) -> int:
        return self.nx * self.ny

    def r_ohm(self) -> float:
        """The value the kit's rppd symbol computes."""
        return xschem.rppd_ohm(self.r_w_um, self.r_l_um)

    def c_farad(self) -> float:
        side = self.unit_um
        return self.units * (CMIM_AREA_F * side * side + CMIM_PERIM_F * 4 * side)

    def pole_hz(self, c_load_f: float = ARRAY_INPUT_F) -> float:
        return 1.0 / (2 * math.pi * self.r_ohm() * (self.c_farad() + c_load_f))

    def devices(self) -> dict:
        """name -> (model, {pin: net}, {param: value}), as xschem.gmrail_devices reads it."""
        return {
            "XR": ("rppd", {"p": "in", "m": "out", "b": "vss"},
                   {"w_um": self.r_w_um, "l_um": self.r_l_um, "m": 1, "b": 0}),
            "XC": ("cap_cmim", {"c0": "out", "c1": "vss"},
                   {"w_um": self.unit_um, "l_um": self.unit_um, "m": self.units}),
        }


# ----------------------------------------------------------------------------
# Kit generator calls
# ----------------------------------------------------------------------------

def cap_labels(p: PrefilterParams) -> tuple:
    """The cap array's top and bottom plate labels, one a column (the kit's naming)."""
    if p.nx == 1:
        return ["C1"], ["C2"]
    return [f"C1_{k}" for k in range(p.nx)], [f"C2_{k}" for k in range(p.nx)]


def generator_calls(p: PrefilterParams) -> dict:
    """key -> (generator, params, labels). 'bar 0' keeps the rppd heads to plain contacts
    (CntB.h1). 'guard 0' must stay, because a guard ring makes the kit draw a cap_rfcmim."""
    top, bottom = cap_labels(p)
    return {
        "res": ("rppd", {"w": p.r_w_um, "l": p.r_l_um, "m": 1, "nx": 1, "bar": 0, "guard": 0,
                         "vias": 0}, ["R1", "R2"]),
        "cap": ("cap_cmim", {"w": p.unit_um, "l": p.unit_um, "nx": p.nx, "ny": p.ny,
                             "tconnect": 1, "bconnect": 1, "guard": 0}, top + bottom),
    }


MISSING = -999.0                # where a probe's box is left before each findlabel


@dataclass(frozen=True)
class Drawn:
    """A generated device as placed with the box at the origin: its extent and labels (um)."""
    bbox: Rect
    labels: dict


def probe(p: PrefilterParams) -> dict:
    """Draw both devices once in Magic and read back {key: Drawn}.

    The cap array's own FIXED_BBOX is that of its last unit, so the placement point is not the
    array's corner. Extents are therefore kept relative to the point the box was set to."""
    calls = generator_calls(p)
    with tempfile.TemporaryDirectory(prefix="eis_probe_") as tmp:
        tcl = ["units microns", "load probe_top -silent"]
        for key, (gen, params, labels) in calls.items():
            inst = f"p_{key}"
            tcl += ["box 0um 0um 0um 0um",
                    f"magic::gencell sg13g2::{gen} {inst} {kitgeom.gen_words(params)}",
                    f"select cell {inst}",
                    f"puts \"PROBE {key} bb [box values]\""]
            # A label that is not found leaves the box where it was, far off, so it shows
            tcl += [f"box {MISSING}um {MISSING}um {MISSING}um {MISSING}um; "
                    f"findlabel {inst}/{lab}; puts \"PROBE {key} lab {lab} [box values]\""
                    for lab in labels]
        tcl += ["select clear", "quit -noprompt"]
        found, stderr = kitgeom.run_probe(tcl, tmp, 300)
    out = {}
    for key, (_, _, labels) in calls.items():
        bb, labs = None, {}
        for words in found.get(key, []):
            if words[0] == "bb":
                bb = [float(v) for v in words[1:5]]
            elif float(words[2]) != MISSING:
                labs[words[1]] = (round(float(words[2]), 4), round(float(words[3]), 4))
        if bb is None or set(labs) != set(labels):
            raise RuntimeError(f"Magic drew no {key} with labels {labels}: {stderr[-400:]}")
        out[key] = Drawn(Rect(*(round(v, 4) for v in bb)), labs)
    return out


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Lengths (um), SG13G2 Layout Rules chapter 5
EDGE = 0.3              # drawn shapes to the box: pSD, SalBlock and EXTBlock grow past them
VIA = 0.2               # one 0.19 um cut with Magic's border (V1.a .. V4.a)
VIA_PITCH = 0.42        # 0.22 between cuts (V1.b .. V4.b), and 3 x 3 is clear of V1.b1 .. V4.b1
PAD = 0.57              # half side of a stack's pads, 0.05 endcap round the outer cuts
TOPVIA = 0.31           # half side of TopVia1 with its Metal5 border (TV1.a, TV1.c)
STRAP = 0.25            # half height of a Metal1 strap
TM1_HALF = 0.82         # half height of the TopMetal1 strap (TM1.a)
TOP_INSET = 0.2         # top plate inside the MIM (the generator's cap_surround)
STRAP_MARGIN = 0.5      # the strap inside the first row's top plate
ISLAND = 0.6            # half side of the Metal5 island under TopVia1
ISLAND_GAP = 1.5        # island to the bottom plate (M5.b for a wide plate, with air)
RES_X = 1.0             # the resistor's left edge
RES_GAP = 1.0           # the resistor to the island's pads
TAP_Y = 0.5             # bottom of the substrate tap strip
TAP_H = 0.4
BASE = 2.5              # devices' bottom, the tap's pSD well clear of EXTBlock (EXTB.c)
PLATE_MARGIN = 0.6      # Metal5 round each MIM (the generator's bot_surround)
UNIT_STEP = 1.8         # unit to unit beyond the MIM: two margins and cap_spacing
LABEL = 0.3


def via_stack(s: Script, x: float, y: float, top: int) -> None:
    """Metal1 up to metal top, 3 x 3 cuts a level, pads on every level below top."""
    steps = (-VIA_PITCH, 0.0, VIA_PITCH)
    for level in range(1, top):
        s.paint(f"metal{level}", _box(x, y, PAD, PAD))
        for dx in steps:
            for dy in steps:
                s.paint(f"via{level}", _box(x + dx, y + dy, VIA / 2, VIA / 2))


def check_cap(p: PrefilterParams, cap: Drawn) -> None:
    """Stop where the kit's array no longer has the pitch the straps are drawn for."""
    top, _ = cap_labels(p)
    pitch = p.unit_um + UNIT_STEP
    xs = [cap.labels[name][0] for name in top]
    for a, b in zip(xs, xs[1:]):
        if abs(b - a - pitch) > 1e-3:
            raise RuntimeError(f"cap_cmim columns {b - a:.3f} um apart, expected {pitch:.3f}")
    width = p.nx * pitch - UNIT_STEP + 2 * PLATE_MARGIN
    if abs(cap.bbox.width - width) > 1e-3:
        raise RuntimeError(f"cap_cmim array {cap.bbox.width:.3f} um wide, expected {width:.3f}")


def draw(s: Script, p: PrefilterParams, probed: dict) -> tuple:
    """Paint the cell; returns (width, height, {port: (layer, Rect)})."""
    res, cap = probed["res"], probed["cap"]
    check_cap(p, cap)
    calls = generator_calls(p)
    top, _ = cap_labels(p)
    half = p.unit_um / 2 + PLATE_MARGIN
    pitch = p.unit_um + UNIT_STEP

    # Both sit on the tap row unless the out head would miss the first row's top plate
    head = res.labels["R1"][1] - res.bbox.y0
    row0 = cap.labels[top[0]][1] - cap.bbox.y0
    slack = max(0.0, p.unit_um / 2 - TOP_INSET - TM1_HALF - STRAP_MARGIN)
    offset = head - row0
    y_res = tech.snap(BASE + max(0.0, -offset - slack))
    y_cap = tech.snap(BASE + max(0.0, offset - slack))
    y_out = tech.snap(y_res + head)
    x_island = tech.snap(RES_X + res.bbox.width + RES_GAP + PAD)
    x_cap = tech.snap(x_island + ISLAND + ISLAND_GAP)
    width = tech.snap(x_cap + cap.bbox.width + EDGE)
    height = tech.snap(max(y_res + res.bbox.height, y_cap + cap.bbox.height) + EDGE)

    s.comment("series rppd and the cap_cmim array")
    origin = {"res": (tech.snap(RES_X - res.bbox.x0), tech.snap(y_res - res.bbox.y0)),
              "cap": (tech.snap(x_cap - cap.bbox.x0), tech.snap(y_cap - cap.bbox.y0))}
    for key, inst in (("res", "xr"), ("cap", "xc")):
        gen, params, labels = calls[key]
        ox, oy = origin[key]
        s.device(gen, inst, ox, oy, params)
        for lab in labels:
            lx, ly = probed[key].labels[lab]
            s.expect_label(inst, lab, tech.snap(ox + lx), tech.snap(oy + ly))
    y_in = tech.snap(origin["res"][1] + res.labels["R2"][1])
    head_x = (RES_X + 0.02, RES_X + res.bbox.width - 0.02)
    columns = [tech.snap(origin["cap"][0] + cap.labels[name][0]) for name in top]
    y_row0 = tech.snap(origin["cap"][1] + cap.labels[top[0]][1])

    s.comment("in: bottom head to the left edge")
    s.paint("metal1", _r(0, y_in - STRAP, head_x[1], y_in + STRAP))

    s.comment("out: top head up to TopMetal1 over the plates, out to the right edge")
    s.paint("metal1", _r(head_x[0], y_out - STRAP, x_island + PAD, y_out + STRAP))
    via_stack(s, x_island, y_out, 5)
    s.paint("metal5", _box(x_island, y_out, ISLAND, ISLAND))
    s.paint("via5", _box(x_island, y_out, TOPVIA, TOPVIA))
    s.paint("metal6", _r(x_island - TM1_HALF, y_out - TM1_HALF, width, y_out + TM1_HALF))

    s.comment("bottom plates joined across the column gaps")
    y_lo, y_hi = y_row0 - half, y_row0 + (p.ny - 1) * pitch + half
    for a, b in zip(columns, columns[1:]):
        s.paint("metal5", _r(a + half, y_lo, b - half, y_hi))

    s.comment("substrate tap under the resistor, tied to the plates on a Metal5 tab")
    y_tap = tech.snap(TAP_Y + TAP_H / 2)
    tap = _r(RES_X, TAP_Y, columns[0] + PAD + 0.1, TAP_Y + TAP_H)
    s.paint("psubdiff", tap)
    s.paint("psubdiffcont", _r(tap.x0 + 0.07, y_tap - 0.08, tap.x1 - 0.07, y_tap + 0.08))
    s.paint("metal1", _r(tap.x0 + 0.02, y_tap - 0.13, tap.x1 - 0.02, y_tap + 0.13))
    via_stack(s, columns[0], y_tap, 5)
    # At the column's centre, over the kit's own tab below the plate: no Metal5 notch (M5.b)
    s.paint("metal5", _r(columns[0] - PAD, y_tap - PAD, columns[0] + PAD,
                         y_lo + PLATE_MARGIN / 2))

    # vss on the tab, so that the cap's return does not run along the tap's thin Metal1
    ports = {
        "in": ("metal1", _r(0, y_in - STRAP, LABEL, y_in + STRAP)),
        "out": ("metal6", _r(width - 2 * LABEL, y_out - LABEL, width, y_out + LABEL)),
        "vss": ("metal5", _box(columns[0], y_tap, LABEL, LABEL)),
    }
    return width, height, ports


def layout_script(p: PrefilterParams, probed: dict, cell: str = "prefilter",
                  gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Magic Tcl of the cell, its box from the origin (FIXED_BBOX); probed from probe(p)."""
    s = Script(cell)
    width, height, ports = draw(s, p, probed)
    s.lines.append(f"property FIXED_BBOX {{0 0 {width:g} {height:g}}}")
    for k, name in enumerate(PORTS, start=1):
        s.label(name, *ports[name], port=k)
    return s.finish(gds_path, lef_path)


# ----------------------------------------------------------------------------
# Schematic and command line
# ----------------------------------------------------------------------------

def _flags(p: PrefilterParams) -> str:
    d = PrefilterParams()
    return "".join(f" --{name.replace('_', '-')} {getattr(p, name):g}"
                   for name in ("r_w_um", "r_l_um", "unit_um", "nx", "ny")
                   if getattr(p, name) != getattr(d, name))


def schematic_text(p: PrefilterParams) -> str:
    title = (f"generated by {xschem.GENERATOR} (python -m {xschem.GENERATOR} prefilter "
             f"OUT.sch{_flags(p)}); do not edit")
    return xschem.schematic(xschem.gmrail_devices(p), [(n, PORT_DIRS[n]) for n in PORTS],
                            title, columns=2)


def add_arguments(ap: argparse.ArgumentParser) -> None:
    d = PrefilterParams()
    ap.add_argument("--r-w-um", dest="r_w_um", type=float, default=d.r_w_um)
    ap.add_argument("--r-l-um", dest="r_l_um", type=float, default=d.r_l_um)
    ap.add_argument("--unit-um", dest="unit_um", type=float, default=d.unit_um)
    ap.add_argument("--nx", type=int, default=d.nx, help="unit caps along x")
    ap.add_argument("--ny", type=int, default=d.ny, help="unit caps along y")
    ap.add_argument("--kit", default=d.kit)


def from_arguments(args) -> PrefilterParams:
    return PrefilterParams(args.r_w_um, args.r_l_um, args.unit_um, args.nx, args.ny, args.kit)


def main(argv=None) -> int:
    def build(args):
        p = from_arguments(args)
        return layout_script(p, probe(p), cell=args.cell, gds_path=args.gds, lef_path=args.lef)
    return gmcell.tcl_command(argv, "prefilter", add_arguments, build, extblock=add_extblock)


if __name__ == "__main__":
    sys.exit(main())
