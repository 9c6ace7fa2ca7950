# ----------------------------------------------------------------------------
# capbank.py  Integration capacitor bank of cap_cmim units
# ----------------------------------------------------------------------------
import argparse
import math
import numbers
import sys
from dataclasses import dataclass

from .. import tech, xschem
from ..magic import Rect
from . import gmcell
from .gmarray import Script

# Halves by number, cap k of half h being index 2h + k - 1
HALVES = ("ap", "an", "bp", "bn")
# Column pairs from the left, A+ B+ B- A-
PAIR_HALVES = (0, 2, 3, 1)
# Cap of each real row, repeated every eight rows. Each cap takes one edge row and as many
# sides against the other cap as it does, so their wiring capacitance matches too; in four
# rows (1, 2, 2, 1) the centroids still agree but cap 1 takes both edges.
ROW_CAPS = (1, 2, 2, 1, 2, 1, 1, 2)
REAL_COLUMNS = 2 * len(PAIR_HALVES)
COLUMNS = REAL_COLUMNS + 2
DUMMY = "dummy"

# Rules (SG13G2 Layout Rules 5.21, 5.22, 6.11) and the generator's geometry (um)
TM1_W = 1.64            # TM1.a
TM1_SPACE = 1.64        # TM1.b
MIM_SPACE = 0.6         # MIM.b
CAP_SURROUND = 0.2      # generator's MIM over its Vmim and TopMetal1
BOT_SURROUND = 0.6      # generator's Metal5 over its MIM (MIM.c)
VIA5 = 0.62             # Magic's TopVia1 region, a 0.42 cut in 0.1 of Metal5
TV1_CUT = 0.42          # TV1.a
TV1_ENCL = 0.42         # TV1.d
EDGE = 2.0              # outer MIMs to the cell's edge
LABEL = 1.0             # side of bot's label

# A dummy's TopVia1 region sits this far past its MIM. Magic's own deck keeps TopVia1 1.117 um
# from a Vmim, which the generator draws 0.2 um inside the MIM.
TIE_VIA_AT = 1.0
TIE_END = TIE_VIA_AT + (VIA5 + TV1_CUT) / 2 + TV1_ENCL

# Cap model (cmim_core in the kit's capacitors_mod.lib)
C_AREA_F_UM2 = 1.5e-15  # CJ, cap_carea
C_PERI_F_UM = 40e-18    # CJSW

UNITS_RANGE = (4, 16)
UNIT_RANGE_UM = (2.0, 30.0)     # cap_cmim_defaults wmin, wmax
# The generator centres the MIM on its origin, so half a side must fall on the 0.005 um grid.
UNIT_STEP_UM = 2 * tech.GRID_UM


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _grid_up(value: float) -> float:
    return tech.snap(math.ceil(value / tech.GRID_UM - 1e-6) * tech.GRID_UM)


@dataclass(frozen=True)
class CapBankParams:
    """Unit caps a cap, the side of the square unit (um), and the kit."""
    units: int = 8
    unit_um: float = 29.8
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    def value_f(self) -> float:
        """One cap by hand from the model card: area and perimeter of its units (F)."""
        u = self.unit_um
        return self.units * (C_AREA_F_UM2 * u * u + C_PERI_F_UM * 4 * u)

    @property
    def rows(self) -> int:
        return self.units + 2

    @property
    def dummies(self) -> int:
        return COLUMNS * self.rows - REAL_COLUMNS * self.units

    @property
    def plate_um(self) -> float:
        """Side of a unit's TopMetal1 plate: the Vmim, widened to TM1.a by the generator."""
        return max(tech.snap(self.unit_um - 2 * CAP_SURROUND), TM1_W)

    @property
    def inset_um(self) -> float:
        return tech.snap((self.unit_um - self.plate_um) / 2)

    @property
    def gap_um(self) -> float:
        """MIM to MIM between rows and within a pair: the plates TM1.b apart."""
        return max(MIM_SPACE, _grid_up(TM1_SPACE - 2 * self.inset_um))

    @property
    def track_gap_um(self) -> float:
        """MIM to MIM across a gap that holds tracks: two tracks and the bot shield between
        them, TM1.b either side of each."""
        return _grid_up(3 * TM1_W + 4 * TM1_SPACE - 2 * self.inset_um)

    @property
    def pitch_um(self) -> float:
        return tech.snap(self.unit_um + self.gap_um)

    def mim_x(self, col: int) -> float:
        """Left edge of a column's MIMs."""
        x = EDGE
        for c in range(col):
            x += self.unit_um + (self.track_gap_um if c % 2 == 0 else self.gap_um)
        return tech.snap(x)

    def mim_y(self, row: int) -> float:
        return tech.snap(EDGE + row * self.pitch_um)

    @property
    def width_um(self) -> float:
        return tech.snap(self.mim_x(COLUMNS - 1) + self.unit_um + EDGE)

    @property
    def height_um(self) -> float:
        return tech.snap(self.mim_y(self.rows - 1) + self.unit_um + EDGE)

    def centre(self, col: int, row: int) -> tuple:
        h = self.unit_um / 2
        return tech.snap(self.mim_x(col) + h), tech.snap(self.mim_y(row) + h)


def check_params(p) -> None:
    """Refuse another kit, a unit count that is no whole multiple of 4 in range, and a unit
    side that is no number, out of the generator's range or off its grid."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    lo, hi = UNITS_RANGE
    if isinstance(p.units, bool) or not isinstance(p.units, numbers.Integral) \
            or not lo <= p.units <= hi or p.units % 4:
        raise ValueError(f"units: {p.units!r} must be a multiple of 4 from {lo} to {hi}")
    tech.check_length("unit_um", p.unit_um, *UNIT_RANGE_UM)
    steps = p.unit_um / UNIT_STEP_UM
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"unit_um: {p.unit_um} um is off the {UNIT_STEP_UM:g} um grid that "
                         "the generator's centred MIM needs")


# ---------------------------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------------------------

def site(units: int, col: int, row: int):
    """The cap index at a site (column 0..9 from the left, row 0..units+1 from the bottom), or
    DUMMY on the ring."""
    if not (0 <= col < COLUMNS and 0 <= row < units + 2):
        raise ValueError(f"site ({col}, {row}) is outside the {COLUMNS} x {units + 2} array")
    if col in (0, COLUMNS - 1) or row in (0, units + 1):
        return DUMMY
    half = PAIR_HALVES[(col - 1) // 2]
    return 2 * half + ROW_CAPS[(row - 1) % len(ROW_CAPS)] - 1


def placement(units: int) -> dict:
    """{(col, row): index or DUMMY} of every site."""
    return {(c, r): site(units, c, r) for c in range(COLUMNS) for r in range(units + 2)}


def pair_columns(index: int) -> tuple:
    """The two columns of an index's half."""
    pair = PAIR_HALVES.index(index // 2)
    return 1 + 2 * pair, 2 + 2 * pair


# ---------------------------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------------------------

def track_x(p: CapBankParams, index: int) -> float:
    """Left edge of an index's TopMetal1 track: cap 1 in the gap left of its pair (the slot
    next to the pair), cap 2 in the gap right of it."""
    left, right = pair_columns(index)
    if index % 2 == 0:
        plate_edge = p.mim_x(left) + p.inset_um
        return tech.snap(plate_edge - TM1_SPACE - TM1_W)
    plate_edge = p.mim_x(right) + p.unit_um - p.inset_um
    return tech.snap(plate_edge + TM1_SPACE)


def shield_x(p: CapBankParams, col: int) -> float:
    """Left edge of the bot shield in the track gap right of a column (0, 2, 4, 6, 8)."""
    return tech.snap(p.mim_x(col) + p.unit_um + p.track_gap_um / 2 - TM1_W / 2)


def _tie(p: CapBankParams, col: int, row: int) -> tuple:
    """A dummy's TopMetal1 tongue out of its plate, and its TopVia1 region beside the MIM, both
    pointing out of the array; the top and bottom rows tie vertically, the side columns
    sideways."""
    if row in (0, p.rows - 1):
        axis, sign = 1, -1 if row == 0 else 1
    else:
        axis, sign = 0, -1 if col == 0 else 1
    centre = p.centre(col, row)
    edge = centre[axis] + sign * p.unit_um / 2
    tongue = sorted((edge - sign * p.inset_um, edge + sign * TIE_END))
    at = edge + sign * (TIE_VIA_AT + VIA5 / 2)
    via = (at - VIA5 / 2, at + VIA5 / 2)
    across = centre[1 - axis]
    if axis == 1:
        return (_r(across - TM1_W / 2, tongue[0], across + TM1_W / 2, tongue[1]),
                _r(across - VIA5 / 2, via[0], across + VIA5 / 2, via[1]))
    return (_r(tongue[0], across - TM1_W / 2, tongue[1], across + TM1_W / 2),
            _r(via[0], across - VIA5 / 2, via[1], across + VIA5 / 2))


def draw(s: Script, p: CapBankParams) -> dict:
    """Paint the bank from the origin; returns {port: (layer, label Rect)}."""
    u, inset = p.unit_um, p.inset_um
    grid = placement(p.units)
    half_m5 = u / 2 + BOT_SURROUND

    s.comment("unit caps, one generated cell placed on every site")
    for n, (c, r) in enumerate(sorted(grid, key=lambda cr: (cr[1], cr[0]))):
        cx, cy = p.centre(c, r)
        x0, y0 = tech.snap(cx - half_m5), tech.snap(cy - half_m5)
        inst = f"u_{c}_{r}"
        if n == 0:
            s.device("cap_cmim", inst, x0, y0, {"w": u, "l": u, "m": 1, "guard": 0},
                     size=(2 * half_m5, 2 * half_m5))
            s.lines.append(f"set unit [instance list celldef {inst}]")
        else:
            at = f"{x0:.3f}um {y0:.3f}um"
            s.lines += [f"box {at} {at}", "getcell $unit", f"identify {inst}"]
        s.expect_label(inst, "C1", cx, cy)

    s.comment("bottom plate")
    s.paint("metal5", _r(0, 0, p.width_um, p.height_um))

    s.comment("row straps and tracks")
    ends = set()
    for r in range(1, p.units + 1):
        y0, y1 = p.mim_y(r) + inset, p.mim_y(r) + u - inset
        for pair in range(len(PAIR_HALVES)):
            left, right = 1 + 2 * pair, 2 + 2 * pair
            k = grid[(left, r)]
            s.paint("metal6", _r(p.mim_x(left) + u - inset, y0, p.mim_x(right) + inset, y1))
            x = track_x(p, k)
            if k % 2 == 0:
                s.paint("metal6", _r(x, y0, p.mim_x(left) + inset, y1))
            else:
                s.paint("metal6", _r(p.mim_x(right) + u - inset, y0, x + TM1_W, y1))
            ends.add(k)
    # every track from the first real row, so that both caps of a pair have the same length
    labels = {}
    for k in sorted(ends):
        x = track_x(p, k)
        s.paint("metal6", _r(x, p.mim_y(1) + inset, x + TM1_W, p.height_um))
        labels[f"top[{k}]"] = ("metal6", _r(x, p.height_um - TM1_W, x + TM1_W, p.height_um))

    s.comment("bot shields between the tracks, tied down to the plate at every row")
    for col in range(0, COLUMNS - 1, 2):
        x = shield_x(p, col)
        s.paint("metal6", _r(x, p.mim_y(0), x + TM1_W, p.height_um))
        for r in range(p.rows):
            cy = p.mim_y(r) + u / 2
            xc = x + TM1_W / 2
            s.paint("via5", _r(xc - VIA5 / 2, cy - VIA5 / 2, xc + VIA5 / 2, cy + VIA5 / 2))

    s.comment("dummies' top plates down to the bottom plate")
    for (c, r), k in sorted(grid.items()):
        if k == DUMMY:
            tongue, via = _tie(p, c, r)
            s.paint("metal6", tongue)
            s.paint("via5", via)

    labels["bot"] = ("metal5", _r(0, 0, LABEL, LABEL))
    return labels


def ports() -> list:
    return [f"top[{k}]" for k in reversed(range(2 * len(HALVES)))] + ["bot"]


def layout_script(p: CapBankParams, cell: str = "capbank", gds_path: str | None = None,
                  lef_path: str | None = None) -> str:
    """Magic Tcl of the bank, its box from the origin (FIXED_BBOX)."""
    s = Script(cell)
    labels = draw(s, p)
    s.lines.append(f"property FIXED_BBOX {{0 0 {p.width_um:g} {p.height_um:g}}}")
    for k, name in enumerate(ports(), start=1):
        s.label(name, *labels[name], port=k)
    return s.finish(gds_path, lef_path)


# ---------------------------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------------------------

def _si(v_um: float) -> str:
    return f"{round(v_um, 4):g}e-6"


def devices(p: CapBankParams) -> list:
    """A cap_cmim of `units` units a cap, top plate (c0) on top[k]; the dummies as one, both
    plates on bot."""
    size = {"w": _si(p.unit_um), "l": _si(p.unit_um)}
    out = [(f"C{k}", "sg13g2_pr/cap_cmim.sym", {"c0": f"top[{k}]", "c1": "bot"},
            {**size, "m": p.units, "model": "cap_cmim", "spiceprefix": "X"})
           for k in range(2 * len(HALVES))]
    out.append(("CD", "sg13g2_pr/cap_cmim.sym", {"c0": "bot", "c1": "bot"},
                {**size, "m": p.dummies, "model": "cap_cmim", "spiceprefix": "X"}))
    return out


def options_text(p: CapBankParams) -> str:
    d = CapBankParams()
    words = []
    if p.units != d.units:
        words.append(f"--units {p.units}")
    if p.unit_um != d.unit_um:
        words.append(f"--unit-um {p.unit_um:g}")
    return "".join(" " + w for w in words)


def schematic_text(p: CapBankParams) -> str:
    title = (f"generated by {xschem.GENERATOR} (python -m {xschem.GENERATOR} capbank "
             f"OUT.sch{options_text(p)}); do not edit")
    return xschem.schematic(devices(p), [("top[7:0]", "inout"), ("bot", "inout")], title,
                            columns=3)


def add_arguments(ap: argparse.ArgumentParser) -> None:
    d = CapBankParams()
    ap.add_argument("--units", type=int, default=d.units, help="unit caps a cap")
    ap.add_argument("--unit-um", dest="unit_um", type=float, default=d.unit_um,
                    help="side of the square unit")
    ap.add_argument("--kit", default=d.kit)


def from_arguments(args) -> CapBankParams:
    return CapBankParams(args.units, args.unit_um, args.kit)


def main(argv=None) -> int:
    return gmcell.tcl_command(
        argv, "capbank", add_arguments,
        lambda args: layout_script(from_arguments(args), cell=args.cell, gds_path=args.gds,
                                   lef_path=args.lef))


if __name__ == "__main__":
    sys.exit(main())
