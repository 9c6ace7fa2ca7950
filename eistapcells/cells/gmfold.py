"""gmfold: gmcell_steer folded for the gm array (architecture D3, design review R10), the tile
that the array abuts.

    vddg -[XMP, gate in]- o -[XMN1, gate in]- nm1 -[XMN2, gate in]- vss
    o -[XMSI, gate en]- out,  o -[XMSD, gate enb]- dump

gmcell_steer's devices and sizes (GmSteerParams, devices()), drawn in three rows:

    top    n-tap (vddg) | XMP (in), in one n-well | XMSI (en) | XMSD (enb)   (n-well to the edge)
    middle XMN1 (in), nm1 at its left end, o at its right end
    bottom XMN2 (in), nm1 at its left end, vss at its right end   (vss Metal2 rail on the edge)

The two series NMOS face each other on their gate contacts: one poly contact strip (and its
Metal2, the in strip) serves both gates. A Metal1 jog joins their left ends (nm1). Substrate ties
stand at both ends of the NMOS rows (LU.b: the 29 um gate's middle is some 15 um from each),
their diffusion on the tile's left and right edges, where the next tile's merges with it. o runs
on Metal1 above the middle row from XMN1's right contact to XMP's drain and the switches'
sources; the switches' gate contacts face down, their drains carry Metal2 pads above them.

The tile contract: the cell's box (FIXED_BBOX) is the tile; the array abuts tiles in x and
mirrors every other row top to bottom, so that rows meet on their n-wells (which merge, both
vddg) and on their vss rails (which merge). Every shape keeps half a spacing from the edges
except those meant to merge with the neighbour's (n-well, vss rail and the ties' diffusion).
No Metal3 or above. Each port has a Metal2 landing pad for one Via2 on its own x track (in_tie: a
second one on the in strip): tile() returns them. Ports in out dump en enb vddg vss, labelled on
Metal2 pads.

    python3 -m eistapcells.cells.gmfold --out gmfold.tcl --gds gmfold.gds --lef gmfold.lef \
        --cell gmfold [--wn-um 0.15 --ln-um 29 ...]

Only nser_n = 2 folds (two rows); other counts are refused, and so are sizes whose top row is
wider than the NMOS rows. At the defaults the tile is 30.87 x 2.255 um (69.6 um^2). Shapes that
reach past the box: the pSD that Magic grows round the ties and XMP (0.03 um, into the
neighbour's) and the kit PMOS's own n-well (0.115 um over the top edge, into the mirrored
row's n-well).
"""

import math
import sys
from dataclasses import dataclass

from .. import tech
from ..magic import MagicScript, Rect
from . import gmcell, gmcell_steer
from .gmcell import Placer
from .gmcell_steer import GmSteerParams

PORTS = gmcell_steer.PORTS
# The x tracks of the Metal2 landing pads: the ports and a second landing on in.
TRACKS = ("in", "in_tie", "out", "dump", "en", "enb", "vddg", "vss")

# Rules of the SG13G2 Layout Rules (chapter 5) the fold computes with, besides those of
# tech.RULES: gmfold's own, so that tech.py stays what the other generators use.
GAT_B = 0.18       # Gat.b: GatPoly space
GAT_C = 0.18       # Gat.c: GatPoly endcap over Activ
ACT_B = 0.21       # Act.b: Activ space
M1_B = 0.18        # M1.b: Metal1 space
M2_B = 0.21        # M2.b: Metal2 space (Mn.b)
M2_E = 0.24        # M2.e: Metal2 space beside a line over 0.39 um wide on a run over 1 um (the
#                    vss rails of two mirrored rows merge into one 0.53 um wide)
V_B = 0.22         # V1.b, V2.b: via space
CONT = 0.16        # Cnt.a: contact size
CNT_B = 0.18       # Cnt.b: contact space
CNT_C = 0.07       # Cnt.c: Activ enclosure of Cont
CNT_D = 0.07       # Cnt.d: GatPoly enclosure of Cont
CUT = 0.19         # V1.a, V2.a: via size
VIA = 0.2          # a via region in Magic: one 0.19 um cut with a 0.005 um border
V_ENC = 0.005      # V2.c, M2.c: metal enclosure of a via
V_END = 0.05       # V2.c1, M2.c1: metal endcap over a via, on two opposite sides
V1_M1 = 0.01       # V1.c: Metal1 enclosure of Via1
M1_AREA = 0.09     # M1.d
M2_AREA = 0.144    # M2.d
M1_W = tech.RULES["M1.a_width"]
M2_W = 0.2         # M2.a
NW_C = tech.RULES["NW.c_encl_pdiff"]
NW_D = tech.RULES["NW.d_space_ndiff"]
NW_E = tech.RULES["NW.e_encl_ntap"]

# The kit generator's drawing (ihp-sg13g2-fet.tcl), as the fold relies on it.
POLY_HEAD = CONT / 2 + CNT_D   # a gate contact's centre to its poly head's far edge
DOGBONE = CONT / 2 + CNT_C     # a diffusion contact's centre to its diffusion's edge
GATE_M1_INSET = 0.04           # the gate contact's Metal1 inside its Metal2 (y): 0.21 in 0.29
GATE_M1_OVER = 0.05            # ... and beyond it (x), at least, on a long gate

# Lengths of the fold (um), each from the rule it serves.
EDGE_POLY = GAT_B / 2          # poly to the tile's top and bottom edges: facing rows keep Gat.b
EDGE_M2 = M2_B / 2             # a pad to the top edge: the mirrored row's pads keep M2.b
EDGE_M1 = M1_B / 2             # Metal1 to the top edge: the mirrored row's keeps M1.b
TIE_C = V_B / 2 + CUT / 2      # a tie's contact and via column from the tile's side edge: the
#                                next tile's tie via keeps V1.b, its contact Cnt.b
TIE_W = tech.snap(TIE_C + CONT / 2 + CNT_C)   # a tie's diffusion, from the edge (Cnt.c)
TIE_GAP = ACT_B                # tie to the NMOS diffusion: Act.b; pSD.d from the tie's pSD (0.03)
TAP_H = 0.4                    # the n-tap's height at most (as gmcell's taps)
NTAP_GAP = gmcell.TAP_GAP      # n-tap to the PMOS diffusion (pSD.d1 with the PMOS's pSD, Act.b)
NTAP_W = tech.RULES["ntap_min_width"]   # NBL.a, the sign-off's note
TRACK_EDGE = 0.35              # a track to the tile's side edges: the next tile's Metal3 lines
TRACK_PITCH = 0.6              # track to track: a 0.3 um Metal3 line and M3.b, with margin
PAD_HALF = CUT / 2 + V_END     # half the window a Via2 needs on a pad, along its endcaps
VSS_TRACK = 0.5                # the vss pad's track: on the rail's raised end, left of the in strip
RAIL_END = 0.6                 # the vss rail's raised ends (the ties' vias, the vss pad): height
PAD_LEN = 0.6                  # a pad's length along x where it is 0.29 um tall or less (M2.d)
BRIDGE = 0.3                   # the in bridge's width: a Via2 with V2.c inside it


@dataclass(frozen=True)
class Tile:
    """The tile's contract with the array (um, the tile's frame: origin at its lower-left)."""
    width_um: float
    height_um: float
    tracks: dict        # port (TRACKS) -> x of its track's centre
    pads: dict          # port (TRACKS) -> Rect of its Metal2 landing pad


def check_fold(p: GmSteerParams) -> None:
    if p.nser_n != 2:
        raise ValueError(f"nser_n: {p.nser_n} series NMOS do not fold into gmfold's two rows; "
                         f"only 2 does")


def device_table(p: GmSteerParams) -> dict:
    """The generator calls: kind -> (generator, params). Left contact D, right S.
    xna: XMN2, its gate contact up; xnb: XMN1, down (the two meet on it); xp: XMP, down;
    xs: both switches, down."""
    check_fold(p)
    return {
        "xna": ("sg13_lv_nmos", gmcell.gen_params(p.wn_um, p.ln_um, top=True)),
        "xnb": ("sg13_lv_nmos", gmcell.gen_params(p.wn_um, p.ln_um, top=False)),
        "xp": ("sg13_lv_pmos", gmcell.gen_params(p.wp_um, p.lp_um, top=False)),
        "xs": ("sg13_lv_nmos", gmcell.gen_params(p.wsn_um, p.lsn_um, top=False)),
    }


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _gap(a: Rect, b: Rect) -> float:
    """Distance between two rectangles (0 where they touch or overlap)."""
    return math.hypot(max(0.0, b.x0 - a.x1, a.x0 - b.x1), max(0.0, b.y0 - a.y1, a.y0 - b.y1))


def _ceil(v: float) -> float:
    return round(math.ceil(v / tech.GRID_UM - 1e-9) * tech.GRID_UM, 4)


class _Dev:
    """The parts of a placed device that the fold keeps spacings to, from its probed geometry
    and the generator's drawing: channel, diffusion, poly and gate Metal1 (um, tile frame)."""

    def __init__(self, pl: Placer, inst: str, w: float):
        self.pl, self.inst, self.w = pl, inst, w
        self.d, self.s, self.g = pl.at(inst, "D"), pl.at(inst, "S"), pl.at(inst, "G")
        self.gate_m2 = pl.gate(inst)
        self.up = self.g[1] > self.d[1]       # gate contact above the channel
        half = max(w / 2, DOGBONE)
        self.ch = (tech.snap(self.d[1] - w / 2), tech.snap(self.d[1] + w / 2))
        self.diff = (tech.snap(self.d[1] - half), tech.snap(self.d[1] + half))
        self.poly = ((self.ch[0] - GAT_C, self.g[1] + POLY_HEAD) if self.up
                     else (self.g[1] - POLY_HEAD, self.ch[1] + GAT_C))
        self.poly = (tech.snap(self.poly[0]), tech.snap(self.poly[1]))
        m2 = self.gate_m2
        h = m2.height - 2 * GATE_M1_INSET
        hw = max(m2.width / 2 + GATE_M1_OVER, _ceil(M1_AREA / h / 2))
        cx = (m2.x0 + m2.x1) / 2
        self.gate_m1 = _r(cx - hw, m2.y0 + GATE_M1_INSET, cx + hw, m2.y1 - GATE_M1_INSET)

    def sd(self, t: str) -> Rect:
        return self.pl.sd(self.inst, t)


class _Fold:
    """gmfold drawn on a MagicScript, with the tile it makes."""

    def __init__(self, p: GmSteerParams, geom: dict, cell: str):
        check_fold(p)
        self.p, self.geom = p, geom
        self.s = MagicScript(cell)
        self.pl = Placer(self.s, geom, device_table(p))
        self.tracks, self.pads = {}, {}

    # -- helpers -------------------------------------------------------------------------------
    def paint(self, layer: str, r: Rect) -> Rect:
        self.s.paint(layer, r)
        return r

    def via1(self, x: float, y: float) -> Rect:
        """A Via1 region centred at (x, y); returns its cut."""
        self.paint("via1", _r(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        return _r(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def pad(self, port: str, x: float, r: Rect) -> Rect:
        """Port's Metal2 landing pad r on the track at x; checks that a Via2 fits at the pad's
        centre height with its enclosures."""
        y = tech.snap((r.y0 + r.y1) / 2)
        along_x = r.x0 <= x - PAD_HALF + 1e-9 and x + PAD_HALF <= r.x1 + 1e-9 and \
            r.y0 <= y - CUT / 2 - V_ENC + 1e-9 and y + CUT / 2 + V_ENC <= r.y1 + 1e-9
        along_y = r.y0 <= y - PAD_HALF + 1e-9 and y + PAD_HALF <= r.y1 + 1e-9 and \
            r.x0 <= x - CUT / 2 - V_ENC + 1e-9 and x + CUT / 2 + V_ENC <= r.x1 + 1e-9
        if not (along_x or along_y):
            raise ValueError(f"{port}: its pad {r} holds no Via2 at x {x}")
        if r.width * r.height < M2_AREA - 1e-9:
            raise ValueError(f"{port}: its pad {r} is under M2.d's {M2_AREA} um^2")
        self.paint("metal2", r)
        self.tracks[port], self.pads[port] = tech.snap(x), r
        return r

    # -- the drawing ---------------------------------------------------------------------------
    def draw(self) -> None:
        p, s, pl, geom = self.p, self.s, self.pl, self.geom
        ga, gp, gs = geom["xna"], geom["xp"], geom["xs"]

        # x: ties on both side edges, the NMOS rows between them.
        x0 = tech.snap(TIE_W + TIE_GAP)
        W = tech.snap(2 * x0 + ga.width_um)
        # y: XMN2 with its poly EDGE_POLY above the bottom edge; XMN1 on the same gate contact.
        s.comment("bottom row XMN2: nm1 (left) | in | vss (right); its gate contact up")
        pl.put("xn2", "D", x0 + ga.labels["D"][0], EDGE_POLY + ga.labels["D"][1], kind="xna")
        gxy = pl.at("xn2", "G")
        s.comment("middle row XMN1: nm1 (left) | in | o (right), on XMN2's gate contact")
        pl.put("xn1", "G", *gxy, kind="xnb")
        na, nb = _Dev(pl, "xn2", p.wn_um), _Dev(pl, "xn1", p.wn_um)
        if abs(na.gate_m2.y0 - nb.gate_m2.y0) > 1e-6:
            raise RuntimeError("the NMOS gate strips do not coincide")

        # The top row: its poly Gat.b above XMN1's.
        y_up = tech.snap(nb.poly[1] + GAT_B)
        # Switches: gate contact down, poly head at y_up; gate x from the right edge: dump's
        # track TRACK_EDGE inside it, one pitch right of XMSD's gate (enb's track).
        # out's and dump's tracks: a pitch from the gates' tracks, and half a pitch beyond the
        # drains' vias.
        self.drain_track = tech.snap(max(TRACK_PITCH, gs.labels["S"][0] - gs.labels["G"][0]
                                         + TRACK_PITCH / 2))
        g2 = tech.snap(W - TRACK_EDGE - self.drain_track)
        g1 = tech.snap(g2 - gs.width_um - ACT_B)
        s.comment("top row: switches XMSI out | en | o and XMSD o | enb | dump, outside the n-well")
        pl.put("xsi", "G", g1, y_up + POLY_HEAD, kind="xs")
        pl.put("xsd", "G", g2, y_up + POLY_HEAD, kind="xs")
        si, sd = _Dev(pl, "xsi", p.wsn_um), _Dev(pl, "xsd", p.wsn_um)
        # The tile's height: the switches' poly EDGE_POLY below the top edge, and room for the
        # PMOS under the same edge (its poly head Gat.b above XMN1's, its n-well NW.d above
        # XMN1's channel).
        dp = gp.labels["D"][1] - gp.labels["G"][1]        # PMOS: gate contact to channel centre
        yd_min = max(y_up + POLY_HEAD + dp,
                     nb.ch[1] + NW_D + NW_C + max(p.wp_um / 2, DOGBONE))
        H = tech.snap(max(si.poly[1] + EDGE_POLY, yd_min + p.wp_um / 2 + GAT_C + EDGE_POLY,
                          # out's and dump's pads: M2.b above the gate pads, a Via2 high
                          si.gate_m2.y1 + M2_B + CUT + 2 * V_ENC + EDGE_M2))
        self.W, self.H = W, H

        # PMOS: its poly EDGE_POLY under the top edge (its pSD, 0.3 um round the gate, then
        # crosses the edge into the mirrored row's, so the two merge: pSD.b); its n-well edge
        # NW.d left of XMSI's diffusion.
        xsi0 = pl.place["xsi"][0]
        xp0 = tech.snap(xsi0 - NW_D - gp.width_um)
        well_x0 = xp0 + gp.labels["D"][0] - DOGBONE - NTAP_GAP - NTAP_W - NW_E
        if well_x0 < x0:
            raise ValueError(f"lp_um {p.lp_um} um, ln_um {p.ln_um} um: the top row (n-tap, XMP, "
                             f"switches) needs {W - well_x0:.2f} um, more than the "
                             f"{W - x0:.2f} um that the NMOS rows span")
        s.comment("top row: n-tap (vddg) | XMP vddg (left) | in | o (right), in one n-well")
        pl.put("xp", "D", xp0 + gp.labels["D"][0], H - EDGE_POLY - GAT_C - p.wp_um / 2, kind="xp")
        mp = _Dev(pl, "xp", p.wp_um)
        if mp.poly[0] < y_up - 1e-6:
            raise ValueError("the PMOS's poly comes within Gat.b of XMN1's")

        self.ties(na, nb, W)
        self.nm1(na, nb)
        self.o_net(na, nb, mp, si, sd)
        self.ntap(mp, nb)
        self.switch_pads(si, sd)
        self.vss_pad()
        self.in_net(na, mp)
        self.check_tracks()
        s.comment("ports in order, labelled on their Metal2 pads")
        gmcell.label_ports(s, [(name, "metal2", self.pads[name]) for name in PORTS])
        s.lines.append(f"property FIXED_BBOX {{0 0 {W:g} {H:g}}}")

    def ties(self, na: _Dev, nb: _Dev, W: float) -> None:
        """Substrate ties on both side edges, from the bottom edge to XMN1's diffusion top, and
        the vss rail (Metal2) along the bottom edge that joins them."""
        s = self.s
        top = nb.diff[1]
        rail_top = tech.snap(na.gate_m2.y0 - M2_E)
        if rail_top < M2_W:
            raise ValueError("no room for the vss rail under the in strip")
        s.comment("vss rail (Metal2) on the bottom edge, raised at both ends over the ties' vias;")
        s.comment("the mirrored row's rail merges with it")
        self.paint("metal2", _r(0, 0, W, rail_top))
        ends = {"left": _r(0, 0, VSS_TRACK + PAD_LEN / 2, RAIL_END),
                "right": _r(W - VSS_TRACK - PAD_LEN / 2, 0, W, RAIL_END)}
        if ends["left"].x1 > na.gate_m2.x0 - M2_B + 1e-6 or \
                ends["right"].x0 < na.gate_m2.x1 + M2_B - 1e-6:
            raise ValueError("the vss rail's raised ends come within M2.b of the in strip")
        self.tie_m1 = {}
        for side, xc in (("left", TIE_C), ("right", W - TIE_C)):
            s.comment(f"substrate tie on the {side} edge (vss); the next tile's merges with it")
            act = _r(0, 0, TIE_W, top) if side == "left" else _r(W - TIE_W, 0, W, top)
            self.paint("psubdiff", act)
            # Contacts from CNT_B/2 above the bottom edge (the mirrored row's), Cnt.c inside;
            # Metal1 over them to the bottom edge (it merges with the mirrored row's) and M1.c1
            # beyond their top.
            cont = _r(xc - CONT / 2, CNT_B / 2, xc + CONT / 2, top - CNT_C)
            self.paint("psubdiffcont", cont)
            m1 = _r(xc - CUT / 2 - V1_M1, 0, xc + CUT / 2 + V1_M1, cont.y1 + V_END)
            self.paint("metal1", m1)
            self.tie_m1[side] = m1
            # Its via to the rail, V_B/2 above the bottom edge (the mirrored row's via).
            self.via1(xc, V_B / 2 + CUT / 2)
            if side == "right":
                self.paint("metal2", ends[side])
        self.rail_left = ends["left"]
        s.comment("XMN2's right contact (vss) to the right tie")
        c = na.sd("S")
        self.paint("metal1", _r(c.x0, c.y0, self.tie_m1["right"].x1, c.y1))

    def nm1(self, na: _Dev, nb: _Dev) -> None:
        """The Metal1 jog between the rows' left contacts, M1.b clear of the gate contact's."""
        a, b = na.sd("D"), nb.sd("D")
        x1 = tech.snap(min(a.x1, na.gate_m1.x0 - M1_B))
        if x1 - a.x0 < M1_W:
            raise ValueError("no room for the nm1 jog beside the gate contact")
        self.s.comment("nm1: Metal1 jog from XMN2's left contact to XMN1's")
        self.paint("metal1", _r(a.x0, min(a.y0, b.y0), x1, max(a.y1, b.y1)))
        if self.tie_m1["left"].x1 + M1_B > a.x0 + 1e-6:
            raise ValueError("the left tie's Metal1 comes within M1.b of nm1")

    def o_net(self, na: _Dev, nb: _Dev, mp: _Dev, si: _Dev, sd: _Dev) -> None:
        """o: a Metal1 line above XMN1, M1.b under the top row's gate contacts, from XMP's
        drain to XMN1's right contact; drops from the drain and the switches' sources,
        M1.b clear of their gate contacts."""
        s = self.s
        hi = tech.snap(min(d.gate_m1.y0 for d in (mp, si, sd)) - M1_B)
        lo = tech.snap(hi - M1_W)
        s.comment("o: Metal1 above XMN1 from XMP's drain to XMN1's right contact")
        cp = mp.sd("S")
        drop_p = _r(mp.gate_m1.x1 + M1_B, lo, max(cp.x1, mp.gate_m1.x1 + M1_B + M1_W), cp.y1)
        self.reach(mp, cp, drop_p)
        cn = nb.sd("S")
        # Only XMN1's right contact (o) lies under the line: nm1's is at the far end.
        if drop_p.x0 < nb.sd("D").x1 + M1_B and lo < nb.sd("D").y1 + M1_B:
            raise ValueError("o's Metal1 comes within M1.b of nm1")
        self.paint("metal1", _r(drop_p.x0, lo, cn.x1, hi))
        self.paint("metal1", drop_p)
        self.paint("metal1", _r(cn.x0, cn.y0, cn.x1, hi))
        # The switches' sources face each other: one drop between their gate contacts.
        a, b = si.sd("S"), sd.sd("D")
        drop = _r(si.gate_m1.x1 + M1_B, lo, sd.gate_m1.x0 - M1_B, max(a.y1, b.y1))
        if drop.width < M1_W:
            raise ValueError(f"wsn_um {self.p.wsn_um} um, lsn_um {self.p.lsn_um} um: no room "
                             f"for o's Metal1 between the switches' gate contacts")
        self.paint("metal1", drop)
        self.reach(si, a, drop)
        self.reach(sd, b, drop)
        self.o_line = (lo, hi)

    def reach(self, d: _Dev, contact: Rect, drop: Rect) -> None:
        """Metal1 from a contact across to a drop beside it, at the contact's height, which the
        generator keeps M1.b from the device's gate contact."""
        if drop.x0 <= contact.x1 + 1e-6 and drop.x1 >= contact.x0 - 1e-6:
            return                       # the drop overlaps the contact already
        x0, x1 = (contact.x1, drop.x0) if drop.x0 > contact.x1 else (drop.x1, contact.x0)
        piece = _r(x0, contact.y0, x1, contact.y1)
        if _gap(piece, d.gate_m1) < M1_B - 1e-6:
            raise ValueError(f"{d.inst}: o's Metal1 to its contact comes within M1.b of its "
                             f"gate contact")
        self.paint("metal1", piece)

    def ntap(self, mp: _Dev, nb: _Dev) -> None:
        """The n-tap left of XMP (vddg), tied to its left contact; the n-well over both up to the
        top edge (the mirrored row's merges with it); the vddg pad on the tap."""
        s, H = self.s, self.H
        cd = mp.sd("D")
        diff_l = tech.snap(cd.x0 - (DOGBONE - (cd.x1 - cd.x0) / 2))
        y1 = tech.snap(H - NW_E)
        y0 = tech.snap(max(y1 - TAP_H, nb.ch[1] + NW_D + NW_E))
        if y1 - y0 < CONT + 2 * CNT_C - 1e-6:
            raise ValueError("no room for the n-tap under the top edge")
        tap = _r(diff_l - NTAP_GAP - NTAP_W, y0, diff_l - NTAP_GAP, y1)
        yc = tech.snap((y0 + y1) / 2)
        s.comment("n-tap beside XMP, tied to its left contact: vddg (the PMOS body)")
        self.paint("nsubdiff", tap)
        self.paint("nsubdiffcont", _r(tap.x0 + CNT_C, yc - CONT / 2, tap.x1 - CNT_C, yc + CONT / 2))
        # Metal1 over the contact row with M1.c1's endcap all round (as gmcell's taps).
        cont = CONT / 2 + V_END
        m1 = _r(tap.x0 + CNT_C - V_END, yc - cont, tap.x1 - CNT_C + V_END, yc + cont)
        self.paint("metal1", m1)
        self.paint("metal1", _r(m1.x0, cd.y0, cd.x1, cd.y1))
        pdiff_r = tech.snap(mp.sd("S").x1 + (DOGBONE - (cd.x1 - cd.x0) / 2))
        well = _r(tap.x0 - NW_E, min(y0 - NW_E, mp.diff[0] - NW_C), pdiff_r + NW_C, H)
        if well.y0 < nb.ch[1] + NW_D - 1e-6:
            raise ValueError("the n-well comes within NW.d of XMN1")
        s.comment("the n-well over the n-tap and XMP, up to the top edge")
        self.paint("nwell", well)
        s.comment("vddg: a Via1 on the n-tap's Metal1 and a Metal2 pad over it")
        xc = tech.snap((tap.x0 + tap.x1) / 2)
        cut = self.via1(xc, yc)
        if cut.y0 - V1_M1 < m1.y0 - 1e-6 or cut.y1 + V1_M1 > m1.y1 + 1e-6:
            raise ValueError("the n-tap's Metal1 does not enclose the vddg Via1")
        self.pad("vddg", xc, _r(xc - PAD_LEN / 2, cut.y0 - V_END, xc + PAD_LEN / 2, cut.y1 + V_END))

    def switch_pads(self, si: _Dev, sd: _Dev) -> None:
        """en and enb: Metal2 pads grown along x from the switches' gate strips; out and dump:
        a Via1 on each drain (its Metal1 grown up) and a Metal2 pad over it, M2.b above the gate
        pads and EDGE_M2 under the top edge."""
        s, H = self.s, self.H
        s.comment("en, enb: Metal2 pads grown from the switches' gate strips, away from each other")
        for port, d, sign in (("en", si, -1), ("enb", sd, 1)):
            m2 = d.gate_m2
            x = tech.snap((m2.x0 + m2.x1) / 2)
            near = x - sign * PAD_HALF
            far = x + sign * max(PAD_HALF, _ceil(M2_AREA / m2.height) - PAD_HALF)
            self.pad(port, x, _r(min(near, far), m2.y0, max(near, far), m2.y1))
        if self.pads["enb"].x0 - self.pads["en"].x1 < M2_B - 1e-6:
            raise ValueError("the en and enb pads come within M2.b")
        top = tech.snap(H - EDGE_M2)
        s.comment("out, dump: Via1 on the drains and Metal2 pads above the gate pads")
        for port, d, t, sign in (("out", si, "D", -1), ("dump", sd, "S", 1)):
            c = d.sd(t)
            x = tech.snap((c.x0 + c.x1) / 2)
            y0 = tech.snap(d.gate_m2.y1 + M2_B)
            yv = tech.snap((y0 + top) / 2)
            cut = self.via1(x, yv)
            if cut.y0 - V_ENC < y0 - 1e-6 or cut.y1 + V_ENC > top + 1e-6:
                raise ValueError(f"no room for {port}'s pad under the top edge")
            y1 = max(c.y1, cut.y1 + V1_M1)
            hw = max(CUT / 2 + V_END, _ceil(M1_AREA / (y1 - c.y0) / 2))   # V1.c1, M1.d
            m1 = _r(x - hw, c.y0, x + hw, y1)
            if m1.y1 > H - EDGE_M1 + 1e-6:
                raise ValueError(f"{port}'s Metal1 comes within M1.b/2 of the top edge")
            self.paint("metal1", m1)
            xt = tech.snap(self.tracks["en" if port == "out" else "enb"] + sign * self.drain_track)
            xs = sorted([x - sign * PAD_HALF, xt + sign * PAD_HALF])
            r = _r(xs[0], y0, xs[1], top)
            if r.width * r.height < M2_AREA:
                r = _r(xs[0], y0, xs[0] + _ceil(M2_AREA / r.height), top) if sign > 0 else \
                    _r(xs[1] - _ceil(M2_AREA / r.height), y0, xs[1], top)
            self.pad(port, xt, r)

    def in_net(self, na: _Dev, mp: _Dev) -> None:
        """in: a Metal2 bridge from the NMOS gate strip up to XMP's (the in pad), and in_tie at
        the NMOS strip's middle."""
        s = self.s
        gn, gp = na.gate_m2, mp.gate_m2
        x = tech.snap(max(gp.x0, gn.x0) + BRIDGE / 2)
        if x + BRIDGE / 2 > min(gp.x1, gn.x1) + 1e-6:
            raise ValueError(f"lp_um: {self.p.lp_um} um: XMP's gate strip is too short for the "
                             f"in bridge ({BRIDGE} um)")
        s.comment("in: a Metal2 bridge from the NMOS gate strip up to XMP's gate strip")
        self.pad("in", x, _r(x - BRIDGE / 2, gn.y0, x + BRIDGE / 2, gp.y1))
        # in_tie: at the strip's middle, or else in the widest gap between the other tracks.
        lo, hi = gn.x0 + PAD_LEN / 2, gn.x1 - PAD_LEN / 2
        xt = tech.snap((gn.x0 + gn.x1) / 2)
        if any(abs(xt - v) < TRACK_PITCH for v in self.tracks.values()):
            cuts = sorted([lo - TRACK_PITCH, hi + TRACK_PITCH] +
                          [v for v in self.tracks.values() if lo <= v <= hi])
            a, b = max(zip(cuts, cuts[1:]), key=lambda ab: ab[1] - ab[0])
            xt = tech.snap((a + b) / 2)
        s.comment("in_tie: a second landing on the NMOS gate strip")
        self.pad("in_tie", xt, _r(xt - PAD_LEN / 2, gn.y0, xt + PAD_LEN / 2, gn.y1))

    def vss_pad(self) -> None:
        self.s.comment("vss: the rail's raised left end, its pad")
        self.pad("vss", VSS_TRACK, self.rail_left)

    def check_tracks(self) -> None:
        xs = sorted(self.tracks.items(), key=lambda kv: kv[1])
        if set(self.tracks) != set(TRACKS):
            raise RuntimeError(f"tracks drawn: {sorted(self.tracks)}")
        for (a, xa), (b, xb) in zip(xs, xs[1:]):
            if xb - xa < TRACK_PITCH - 1e-6:
                raise ValueError(f"the {a} and {b} tracks are {xb - xa:.3f} um apart, under "
                                 f"{TRACK_PITCH} um")
        if xs[0][1] < TRACK_EDGE - 1e-6 or xs[-1][1] > self.W - TRACK_EDGE + 1e-6:
            raise ValueError("a track comes within 0.35 um of the tile's side edge")


def _fold(p: GmSteerParams, geom: dict, cell: str) -> _Fold:
    f = _Fold(p, geom, cell)
    f.draw()
    return f


def tile(p: GmSteerParams, geom: dict) -> Tile:
    """The tile of gmfold at sizes p; geom is kitgeom.probe(device_table(p))."""
    f = _fold(p, geom, "gmfold")
    return Tile(f.W, f.H, dict(f.tracks), dict(f.pads))


def layout_script(p: GmSteerParams, geom: dict, cell: str = "gmfold",
                  gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Magic Tcl that draws gmfold with its tile's lower-left at the origin; geom is
    kitgeom.probe(device_table(p))."""
    return _fold(p, geom, cell).s.finish(gds_path, lef_path)


# Ports whose Metal3 lines run the full column height in the array, and those with a stub.
LINE_PORTS = ("in", "out", "dump", "vddg", "vss")
STUB_PORTS = ("in_tie", "en", "enb")
M3_LINE = 0.3          # the array's Metal3 lines and stubs
STUB_LEN = 0.5         # a stub's length here: 0.15 um^2 (M3.d)


def pad_via(t: Tile, port: str) -> tuple:
    """Where a port's Via2 goes in the tile's frame: on its track, at its pad's centre height."""
    pad = t.pads[port]
    return t.tracks[port], tech.snap((pad.y0 + pad.y1) / 2)


def tiled_script(p: GmSteerParams, geom: dict, cols: int, rows: int, cell: str = "gmfold_tiled",
                 gds_path: str | None = None, unit: str = "gmfold") -> str:
    """Magic Tcl of a scratch array: cols x rows tiles of gmfold at the tile's pitch, odd rows
    mirrored top to bottom; Metal3 lines (0.3 um) on the in, out, dump, vddg and vss tracks over
    the full height with a Via2 on each tile's pad; short Metal3 stubs with a Via2 on the in_tie,
    en and enb pads."""
    from .gmrail import Script   # paints Metal3 and Via2, places subcells
    f = _fold(p, geom, unit)
    t = Tile(f.W, f.H, dict(f.tracks), dict(f.pads))
    unit_tcl = f.s.finish().rstrip("\n").split("\n")
    if unit_tcl[-1] != "quit -noprompt":
        raise RuntimeError("the unit's script no longer ends in 'quit -noprompt'")
    s = Script(cell)
    W, H = t.width_um, t.height_um
    for r in range(rows):
        for c in range(cols):
            s.subcell(unit, f"u_{r}_{c}", c * W, r * H, W, H, flip=r % 2 == 1)
    for c in range(cols):
        for port in LINE_PORTS + STUB_PORTS:
            x, y = pad_via(t, port)
            x = tech.snap(c * W + x)
            if port in LINE_PORTS:
                s.paint("metal3", _r(x - M3_LINE / 2, 0, x + M3_LINE / 2, rows * H))
            for r in range(rows):
                yy = tech.snap(r * H + (H - y if r % 2 else y))
                s.paint("via2", _r(x - VIA / 2, yy - VIA / 2, x + VIA / 2, yy + VIA / 2))
                if port in STUB_PORTS:
                    s.paint("metal3", _r(x - M3_LINE / 2, yy - STUB_LEN / 2, x + M3_LINE / 2,
                                         yy + STUB_LEN / 2))
    s.lines.append(f"property FIXED_BBOX {{0 0 {cols * W:g} {rows * H:g}}}")
    return "\n".join(unit_tcl[:-1]) + "\n" + s.finish(gds_path)


def add_arguments(ap) -> None:
    gmcell.add_arguments(ap, GmSteerParams)


def from_arguments(args) -> GmSteerParams:
    return gmcell.from_arguments(args, GmSteerParams)


def main(argv=None) -> int:
    return gmcell.command(argv, "gmfold", GmSteerParams, device_table, layout_script)


if __name__ == "__main__":
    sys.exit(main())
