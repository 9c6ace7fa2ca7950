"""enbuf: the gm array's local enable buffer, with a weak pull-down at its input (architecture
section 1, 'enable lines'; design review R5: a cut enable line leaves its segment off).

    in -[inverter 1: XMN1_*, XMP1_*]- enb -[inverter 2: XMN2_*, XMP2_*]- en      (in high: en high)
    in -[XMD1]- x1 -[XMD2]- x2 -[XMD3]- x3 -[XMD4]- vss   the pull-down: three PMOS diodes and an
                                                          NMOS diode in series, always connected
    in -[XMK, gate enb]- vss                              the keeper: holds a low input low

Why a diode chain and not long NMOS with their gates at vdd: with in at VDD such a device
carries 1.43 uA at ff_cold for 0.15/29 um, so 50 nA needs about 830 um of gate in series, which
no 4 x 35 um cell holds. Four thresholds in series carry 32.5 nA at the worst corner (ff_hot)
in 14 um of row (37.5 nA into in with the keeper's and the gates' leakage), but almost nothing
once in is low, so the keeper (on while enb is high) holds a cut line at vss against leakage; it
is off while the line is driven high, so it adds nothing to the driver's load then, and a driver
that raises in overcomes it (at most 15 uA, ff_cold). The chain alone brings a cut line that was
high down to the trip point: 0.4 us at ff_hot, 20 to 35 us at most corners, 22 ms at ss_cold,
where its four thresholds leave it almost no current (eistapcells/benches/enbuf_bench.py).

Each inverter transistor is nf single-finger devices in parallel (netlist names XMN1_1 ..), so
that the cell stays under 4 um tall.

Layout (rows of horizontal devices, gate length along x): a vss rail on a substrate tap strip
along the bottom edge and a vdd rail on an n-tap strip along the top edge, each the full width,
the n-well from the middle up to the top edge, so that cells stack in a column, mirrored top to
bottom in turns (rails and wells shared). On the left the pull-down: XMD3, XMD2, XMD1 in the PMOS
row, XMD4 and the keeper under them; on the right the inverters, NMOS fingers below, PMOS fingers
above, offset by half a pitch so that their gate contacts meet in one Metal2 strip. in comes in on
a Metal2 pad at the left edge and runs on Metal2 between the rows; en and enb leave on Metal2 pads
at the right edge. Ports: in en enb vdd vss, labelled on metal in the top cell; the cell's box is
its FIXED_BBOX property.

    python3 -m eistapcells.cells.enbuf --out enbuf.tcl --gds enbuf.gds --lef enbuf.lef
"""

import argparse
import sys
from dataclasses import dataclass

from .. import tech, xschem
from ..magic import MagicScript, Rect
from . import gmcell
from .gmcell import Placer

PORTS = ("in", "en", "enb", "vdd", "vss")
# Directions of the ports in the schematic.
PORT_DIRS = {"in": "in", "en": "out", "enb": "out", "vdd": "inout", "vss": "inout"}
PMOS_FIELDS = ("wp_um", "lp_um", "wdp_um", "ldp_um")
NF_MAX = 4
# The layout contract: the cell stacks in a column of cells at most this tall and wide.
HEIGHT_MAX_UM = 4.0
WIDTH_MAX_UM = 35.0


def check_params(p) -> None:
    """Refuse another kit, a finger count out of 1..NF_MAX, and any size (w* a width, l* a
    length, in um) that is no finite number, is outside the kit's range or is off the grid;
    each message names the parameter and the limit."""
    gmcell.check_sizes(p, {"nf": (1, NF_MAX)}, PMOS_FIELDS)


@dataclass(frozen=True)
class EnbufParams:
    """Device sizes in um. Defaults: sized by simulation (eistapcells/benches/enbuf_bench.py):
    edges of 1.56 ns at most into 300 fF (ss_hot), 37.5 nA at most into in held at VDD
    (ff_hot), both on the extracted cell."""
    wn_um: float = 0.4     # each NMOS finger of either inverter
    ln_um: float = 0.13
    wp_um: float = 0.8     # each PMOS finger of either inverter
    lp_um: float = 0.13
    nf: int = 3            # fingers of each inverter transistor
    wdp_um: float = 0.15   # the pull-down's three PMOS diodes XMD1 .. XMD3
    ldp_um: float = 3.0
    wdn_um: float = 0.15   # the pull-down's NMOS diode XMD4
    ldn_um: float = 9.0
    wk_um: float = 0.15    # the keeper XMK
    lk_um: float = 2.0
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    def devices(self) -> dict:
        """Schematic devices: name -> (model, {pin: net}, w_um, l_um)."""
        pm, nm = "sg13_lv_pmos", "sg13_lv_nmos"
        devs = {}
        chain = ["in", "x1", "x2", "x3"]
        for i in range(3):
            # a diode: gate on its drain, the lower node
            devs[f"XMD{i + 1}"] = (pm, {"d": chain[i + 1], "g": chain[i + 1], "s": chain[i],
                                        "b": "vdd"}, self.wdp_um, self.ldp_um)
        devs["XMD4"] = (nm, {"d": "x3", "g": "x3", "s": "vss", "b": "vss"},
                        self.wdn_um, self.ldn_um)
        devs["XMK"] = (nm, {"d": "in", "g": "enb", "s": "vss", "b": "vss"},
                       self.wk_um, self.lk_um)
        for k, (i_net, o_net) in enumerate((("in", "enb"), ("enb", "en")), start=1):
            for f in range(1, self.nf + 1):
                devs[f"XMN{k}_{f}"] = (nm, {"d": o_net, "g": i_net, "s": "vss", "b": "vss"},
                                       self.wn_um, self.ln_um)
                devs[f"XMP{k}_{f}"] = (pm, {"d": o_net, "g": i_net, "s": "vdd", "b": "vdd"},
                                       self.wp_um, self.lp_um)
        return devs


def schematic_text(p: EnbufParams) -> str:
    """The xschem .sch of enbuf at the sizes of p; ports in PORTS order."""
    return xschem.schematic(xschem.gmcell_devices(p), [(n, PORT_DIRS[n]) for n in PORTS],
                            xschem._title("enbuf"), columns=4)


def device_table(p: EnbufParams) -> dict:
    """The generator calls: instance kind -> (generator, params). Right contact S, left D.
    The pull-down's and keeper's gate contacts face the rails, the inverters' the middle."""
    return {
        "xd": ("sg13_lv_pmos", gmcell.gen_params(p.wdp_um, p.ldp_um, top=True)),
        "xd4": ("sg13_lv_nmos", gmcell.gen_params(p.wdn_um, p.ldn_um, top=False)),
        "xk": ("sg13_lv_nmos", gmcell.gen_params(p.wk_um, p.lk_um, top=False)),
        "xn": ("sg13_lv_nmos", gmcell.gen_params(p.wn_um, p.ln_um, top=True)),
        "xp": ("sg13_lv_pmos", gmcell.gen_params(p.wp_um, p.lp_um, top=False)),
    }


# Layout lengths (um), each from the rule it serves.
SD_GAP = gmcell.SD_GAP   # contact to contact between devices in a row (Act.b)
TAP_H = 0.30             # the n-tap strip: a 0.16 um contact with 0.07 um of diffusion around it
PTAP_H = 0.34            # the substrate strip at the bottom edge: its contacts PTAP_CY - 0.08 um
PTAP_CY = 0.18           # up, so that a mirrored neighbour's are Cnt.b apart across the edge
TAP_TO_DIFF = 0.36       # a tap strip to a device's diffusion: pSD.j and the tap's implant
NW_N = tech.RULES["NW.d_space_ndiff"]
NW_P = tech.RULES["NW.c_encl_pdiff"]
NW_TAP = tech.RULES["NW.e_encl_ntap"]
M1_SPACE = 0.19          # Metal1 to Metal1 of another net (M1.b 0.18)
M2_SPACE = 0.21          # Metal2 to Metal2 of another net (M2.b)
M2_EDGE = 0.12           # Metal2 from the top and bottom edges: half of M2.b to a mirrored cell
VIA = 0.2                # a Via1 region: one 0.19 um cut with Magic's border
ENDCAP = 0.05            # metal beyond a via at its ends (M1.c1, M2.c1)
LINE = 0.2               # a Metal2 line (M2.a)
CONT = 0.13              # half the Metal1 over a diffusion contact
PAD = 0.5                # a port pad: one Via2 (0.19 um) and its enclosure, M2.d's area
EDGE = 0.2               # drawn shapes to the cell's left and right edges
CONT_HALF = 0.15         # a diffusion contact's dog-bone: its diffusion reaches 0.15 um either side
GATE_GAP = 0.07          # the PMOS's gate contact Metal2 over the NMOS's: their Metal1 (0.04 um
                         # inside it) then M1.b apart corner to corner, half a pitch across
M1_AREA = 0.1            # a Metal1 island's area, over M1.d's 0.09 um^2
STRAP = 0.3              # a Metal1 strap from a row to a rail


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _box(x, y, hw, hh) -> Rect:
    return _r(x - hw, y - hh, x + hw, y + hh)


class Layout:
    """The drawing of one enbuf: its devices placed, its nets wired, and its size."""

    def __init__(self, p: EnbufParams, geom: dict, cell: str):
        self.p, self.geom = p, geom
        self.s = MagicScript(cell)
        self.pl = Placer(self.s, geom, device_table(p))
        self.pins = {}      # port -> its Rect, once drawn
        self.size = None    # (width, height) in um, once drawn

    def via1(self, x: float, y: float) -> None:
        """Via1 at (x, y) with Metal2 over it (the Metal1 under it is the caller's)."""
        self.s.paint("via1", _box(x, y, VIA / 2, VIA / 2))
        self.s.paint("metal2", _box(x, y, VIA / 2 + ENDCAP, LINE / 2))

    def contact_via(self, inst: str, t: str, y: float) -> tuple:
        """A via on a diffusion contact's Metal1, grown from the contact to y, where the via
        goes; returns (x, y)."""
        c, (x, _) = self.pl.sd(inst, t), self.pl.at(inst, t)
        lo, hi = min(c.y0, y - VIA / 2 - ENDCAP), max(c.y1, y + VIA / 2 + ENDCAP)
        self.s.paint("metal1", _r(x - CONT, lo, x + CONT, hi))
        self.via1(x, y)
        return x, y

    def diode(self, inst: str, t: str) -> None:
        """Tie a device's gate to its contact t ("D" left or "S" right) on Metal1: from the
        contact to the end of the gate contact's strip beside it."""
        c, g = self.pl.sd(inst, t), self.pl.gate(inst)
        y0, y1 = min(c.y0, g.y0), max(c.y1, g.y1)
        if t == "D":
            self.s.paint("metal1", _r(c.x0, y0, g.x0 + 0.3, y1))
        else:
            self.s.paint("metal1", _r(g.x1 - 0.3, y0, c.x1, y1))

    def strap(self, inst: str, t: str, y: float) -> None:
        """A contact's Metal1 strapped straight up or down to a rail's edge at y."""
        c = self.pl.sd(inst, t)
        self.s.paint("metal1", _r(c.x0, min(c.y0, y), c.x1, max(c.y1, y)))


def _rows(p: EnbufParams, geom: dict) -> dict:
    """The rows' heights (um, from the bottom edge): diffusion centres, the n-well's lower
    edge, the gate strip, the in line, the n-tap strip and the cell's height; ValueError where
    they do not fit."""
    gn, gp, gd, gd4, gk = (geom[k] for k in ("xn", "xp", "xd", "xd4", "xk"))
    # The inverters: NMOS diffusion TAP_TO_DIFF over the substrate strip; the PMOS's gate
    # contacts GATE_GAP over the NMOS's (their Metal1 pads, 0.43 um wide and half a pitch apart,
    # would come within M1.b), its diffusion NW.c inside the n-well; the n-tap strip
    # TAP_TO_DIFF over it.
    yn = tech.snap(PTAP_H + TAP_TO_DIFF + p.wn_um / 2)
    gn_top = yn - gn.labels["D"][1] + gn.gate_m2.y1
    # The pull-down's NMOS row: gate contacts down, their Metal1 M1_SPACE over the vss rail.
    nbox = tech.snap(PTAP_H + M1_SPACE - min(gd4.gate_m2.y0, gk.gate_m2.y0) + 0.01)
    yc_n = {k: tech.snap(nbox + geom[k].labels["D"][1]) for k in ("xd4", "xk")}
    ntop = max(nbox + geom[k].height_um for k in ("xd4", "xk"))
    # The n-well's edge NW.d over every N+ diffusion (a narrow device's contact widens it).
    n_tops = [yn + p.wn_um / 2] + [yc_n[k] + max(w / 2, CONT_HALF)
                                   for k, w in (("xd4", p.wdn_um), ("xk", p.wk_um))]
    nw = tech.snap(max(n_tops) + NW_N)
    yp = tech.snap(max(nw + NW_P + p.wp_um / 2,
                       gn_top + GATE_GAP + gp.labels["D"][1] - gp.gate_m2.y0))
    gp_bot = yp - gp.labels["D"][1] + gp.gate_m2.y0
    ntap = tech.snap(yp + p.wp_um / 2 + TAP_TO_DIFF)
    height = tech.snap(ntap + TAP_H + NW_TAP)
    # The strip that joins the inverters' gate contacts, over both rows of them.
    strip = (tech.snap(gn_top - LINE / 2), tech.snap(gp_bot + LINE / 2))
    # The pull-down's PMOS row: gate contacts up, their Metal1 M1_SPACE under the vdd rail.
    yc_p = tech.snap(ntap - M1_SPACE - (gd.gate_m2.y1 - gd.labels["D"][1]))
    if yc_p - max(p.wdp_um / 2, CONT_HALF) < nw + NW_P:
        raise ValueError(f"wdp_um {p.wdp_um} um: the pull-down's PMOS do not fit between the "
                         f"n-well's edge and the vdd rail")
    pbot = yc_p - gd.labels["D"][1]
    # The in line between the pull-down's rows.
    y_in = tech.snap((ntop + pbot) / 2)
    if pbot - ntop < LINE + 2 * 0.05:
        raise ValueError(f"wdn_um {p.wdn_um} um, wk_um {p.wk_um} um: no room for the in line "
                         f"between the pull-down's rows")
    if height > HEIGHT_MAX_UM:
        raise ValueError(f"wn_um {p.wn_um} um and wp_um {p.wp_um} um make the cell "
                         f"{height:g} um tall, over its {HEIGHT_MAX_UM:g} um")
    return {"yn": yn, "yp": yp, "nw": nw, "ntap": ntap, "height": height, "strip": strip,
            "yc_n": yc_n, "yc_p": yc_p, "y_in": y_in}


def layout_script(p: EnbufParams, geom: dict, cell: str = "enbuf",
                  gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Magic Tcl that draws enbuf with its box from the origin; geom is
    kitgeom.probe(device_table(p))."""
    lay = _draw(p, geom, cell)
    return lay.s.finish(gds_path, lef_path)


def _finger_nets(nf: int, out: str, rail: str) -> list:
    """(left, right) nets of each finger: drains and sources alternate, so that neighbours
    share a net across their gap."""
    return [(rail, out) if f % 2 == 0 else (out, rail) for f in range(nf)]


def _inverter(lay: Layout, k: int, x_n: float, rows: dict, out: str) -> dict:
    """Inverter k: nf NMOS fingers from x_n (the first one's left contact), nf PMOS fingers
    half a pitch right of them. Sources strapped to the rails, drains joined on Metal1 across
    a shared gap and by Via1 to a Metal2 bus a row; returns the buses, the gate strip and the
    right end of the fingers."""
    p, pl, s = lay.p, lay.pl, lay.s
    gn, gp = lay.geom["xn"], lay.geom["xp"]
    pitch = gn.labels["S"][0] - gn.labels["D"][0] + SD_GAP
    half = tech.snap(pitch / 2)
    buses, gates = {}, []
    for kind, g, x0, yc, rail, y_rail in (
            ("n", gn, x_n, rows["yn"], "vss", PTAP_H),
            ("p", gp, tech.snap(x_n + half), rows["yp"], "vdd", rows["ntap"])):
        nets = _finger_nets(p.nf, out, rail)
        insts = []
        for f in range(p.nf):
            inst = f"x{kind}{k}_{f + 1}"
            pl.put(inst, "D", tech.snap(x0 + f * pitch), yc, kind=f"x{kind}")
            insts.append(inst)
            gates.append(pl.gate(inst))
        contacts = []
        for inst, (left, right) in zip(insts, nets):
            contacts += [(inst, "D", left), (inst, "S", right)]
        vias = []
        i = 0
        while i < len(contacts):
            inst, t, net = contacts[i]
            grp = [(inst, t)]
            if i % 2 == 1 and i + 1 < len(contacts) and contacts[i + 1][2] == net:
                grp.append(contacts[i + 1][:2])
                i += 1
            i += 1
            if len(grp) == 2:
                a, b = pl.sd(*grp[0]), pl.sd(*grp[1])
                s.paint("metal1", _r(a.x0, a.y0, b.x1, a.y1))
            if net == rail:
                for inst_t in grp:
                    lay.strap(*inst_t, y_rail)
            else:
                x = tech.snap(sum(pl.at(*it)[0] for it in grp) / len(grp))
                c = pl.sd(*grp[0])
                # NMOS: the via low enough that its bus clears the gate contacts' Metal2 above
                # (M2.b), its Metal1 grown down (the gate contact's Metal1 leaves no room up);
                # PMOS: at the contact's centre, which is tall enough
                yv = tech.snap(pl.gate(grp[0][0]).y0 - M2_SPACE - LINE / 2 - 0.005) \
                    if kind == "n" else tech.snap((c.y0 + c.y1) / 2)
                xs = [pl.at(*it)[0] for it in grp]
                hi = max(c.y1, yv + VIA / 2 + ENDCAP)
                lo = min(c.y0, yv - VIA / 2 - ENDCAP, hi - M1_AREA / (2 * CONT))
                s.paint("metal1", _r(min(xs) - CONT, lo, max(xs) + CONT, hi))
                lay.via1(x, yv)
                vias.append((x, yv))
        yb = vias[0][1]
        buses[kind] = _r(vias[0][0] - 0.1, yb - LINE / 2, vias[-1][0] + 0.1, yb + LINE / 2)
        s.paint("metal2", buses[kind])
    strip = _r(min(g.x0 for g in gates), rows["strip"][0], max(g.x1 for g in gates),
               rows["strip"][1])
    s.paint("metal2", strip)
    return {"n": buses["n"], "p": buses["p"], "strip": strip,
            "n_end": pl.at(f"xn{k}_{p.nf}", "S")[0], "p_end": pl.at(f"xp{k}_{p.nf}", "S")[0]}


def _draw(p: EnbufParams, geom: dict, cell: str) -> Layout:
    lay = Layout(p, geom, cell)
    s, pl = lay.s, lay.pl
    rows = _rows(p, geom)
    gd, gd4, gk = geom["xd"], geom["xd4"], geom["xk"]
    x3 = tech.snap(EDGE + PAD + 0.1)   # the x3 node's column at the left end

    s.comment("the pull-down's PMOS row: in | XMD1 | x1 | XMD2 | x2 | XMD3 | x3, right to left")
    pl.put("xd3", "D", x3, rows["yc_p"], kind="xd")
    x = pl.at("xd3", "S")[0]
    for inst in ("xd2", "xd1"):
        pl.put(inst, "D", tech.snap(x + SD_GAP), rows["yc_p"], kind="xd")
        x = pl.at(inst, "S")[0]
    x_in_p = x
    for a, b in (("xd3", "xd2"), ("xd2", "xd1")):
        gmcell.link(s, pl, a, b)
    for inst in ("xd1", "xd2", "xd3"):
        lay.diode(inst, "D")   # a diode: gate on its left contact, the lower node
    s.comment("the NMOS row under it: x3 | XMD4 | vss | XMK (gate enb) | in")
    pl.put("xd4", "D", x3, rows["yc_n"]["xd4"], kind="xd4")
    lay.diode("xd4", "D")
    pl.put("xk", "D", tech.snap(pl.at("xd4", "S")[0] + SD_GAP), rows["yc_n"]["xk"], kind="xk")
    a, b = pl.sd("xd4", "S"), pl.sd("xk", "D")
    s.paint("metal1", _r(a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1)))
    # down from the middle of the link: beside the contacts it would come within M1.b of the
    # devices' gate contacts (down, beside them)
    xm = tech.snap((a.x0 + b.x1) / 2)
    s.paint("metal1", _r(xm - STRAP / 2, PTAP_H - 0.05, xm + STRAP / 2, max(a.y1, b.y1)))
    s.comment("x3: Metal1 from XMD3's left contact down to XMD4's")
    c3, c4 = pl.sd("xd3", "D"), pl.sd("xd4", "D")
    s.paint("metal1", _r(c3.x0, c4.y0, c3.x1, c3.y1))

    s.comment("in: a pad at the left edge, a Metal2 line between the rows to XMD1, the keeper")
    s.comment("and inverter 1's gate strip")
    y_in = rows["y_in"]
    in_pad = _r(EDGE, y_in - PAD / 2, EDGE + PAD, y_in + PAD / 2)
    s.paint("metal2", in_pad)
    lay.contact_via("xd1", "S", y_in)
    x_in_k, _ = lay.contact_via("xk", "S", y_in)

    x_n = tech.snap(max(x_in_k, x_in_p) + SD_GAP + 0.3)
    inv1 = _inverter(lay, 1, x_n, rows, "enb")
    s.paint("metal2", _r(EDGE, y_in - LINE / 2, inv1["strip"].x0 + 0.2, y_in + LINE / 2))
    if not (inv1["strip"].y0 <= y_in - LINE / 2 and y_in + LINE / 2 <= inv1["strip"].y1):
        s.paint("metal2", _r(inv1["strip"].x0, min(y_in - LINE / 2, inv1["strip"].y0),
                             inv1["strip"].x0 + LINE, max(y_in + LINE / 2, inv1["strip"].y1)))

    s.comment("enb: inverter 1's drains, a Metal2 line from its NMOS bus to the PMOS bus, on to")
    s.comment("inverter 2's gate strip; the keeper's gate; a line along the bottom to its pad")
    x_v = tech.snap(max(inv1["strip"].x1 + M2_SPACE + LINE / 2, inv1["p"].x1 - LINE / 2))
    s.paint("metal2", _r(inv1["n"].x0, inv1["n"].y0, x_v + LINE / 2, inv1["n"].y1))
    s.paint("metal2", _r(inv1["p"].x0, inv1["p"].y0, x_v + LINE / 2, inv1["p"].y1))
    s.paint("metal2", _r(x_v - LINE / 2, inv1["n"].y0, x_v + LINE / 2, inv1["p"].y1))
    kg = pl.gate("xk")
    y_low = tech.snap(M2_EDGE + LINE / 2)
    # the keeper's gate strip joined to the NMOS bus, and down to the low line
    # one block from the keeper's gate strip over to the NMOS bus and down to the low line,
    # so that no notch is left between them (M2.b)
    s.paint("metal2", _r(kg.x1 - LINE, y_low - LINE / 2, inv1["n"].x0 + 0.1,
                         max(kg.y1, inv1["n"].y1)))

    # inverter 2's NMOS bus M2.b right of the enb line; its fingers SD_GAP from inverter 1's
    gn = geom["xn"]
    span = gn.labels["S"][0] - gn.labels["D"][0]
    x_n2 = tech.snap(max(x_v + LINE / 2 + M2_SPACE + 0.1 - span, inv1["n_end"] + SD_GAP,
                         inv1["p_end"] + SD_GAP - (span + SD_GAP) / 2))
    inv2 = _inverter(lay, 2, x_n2, rows, "en")
    s.paint("metal2", _r(x_v - LINE / 2, inv2["strip"].y0, inv2["strip"].x0 + 0.1,
                         inv2["strip"].y1))
    s.comment("en: inverter 2's drains, a Metal2 line from its NMOS bus to the PMOS bus, its pad")
    x_v2 = tech.snap(max(inv2["strip"].x1 + M2_SPACE + PAD / 2, inv2["p"].x1 - LINE / 2,
                         inv2["n"].x1 - LINE / 2))
    s.paint("metal2", _r(inv2["n"].x0, inv2["n"].y0, x_v2 + LINE / 2, inv2["n"].y1))
    s.paint("metal2", _r(inv2["p"].x0, inv2["p"].y0, x_v2 + LINE / 2, inv2["p"].y1))
    s.paint("metal2", _r(x_v2 - LINE / 2, inv2["n"].y0, x_v2 + LINE / 2, inv2["p"].y1))
    y_en = tech.snap((inv2["n"].y1 + inv2["p"].y0) / 2)
    en_pad = _r(x_v2 - PAD / 2, y_en - PAD / 2, x_v2 + PAD / 2, y_en + PAD / 2)
    s.paint("metal2", en_pad)
    width = tech.snap(en_pad.x1 + EDGE)
    s.comment("enb's pad at the right edge, under en's line")
    enb_top = tech.snap(min(inv2["n"].y0, inv1["n"].y0) - M2_SPACE)
    enb_pad = _r(width - EDGE - PAD, M2_EDGE, width - EDGE, enb_top)
    if enb_pad.height < 0.29:
        raise ValueError(f"wn_um {p.wn_um} um: no room for enb's pad under the NMOS buses")
    s.paint("metal2", enb_pad)
    s.paint("metal2", _r(kg.x1 - LINE, M2_EDGE, width - EDGE, M2_EDGE + LINE))

    h = rows["height"]
    s.comment("rails: the substrate tap strip and vss along the bottom edge, the n-tap strip and")
    s.comment("vdd along the top; the n-well from the middle to the top edge")
    s.paint("psubdiff", _r(0.1, 0, width - 0.1, PTAP_H))
    s.paint("psubdiffcont", _r(0.17, PTAP_CY - 0.08, width - 0.17, PTAP_CY + 0.08))
    vss_m1 = _r(0, 0, width, PTAP_H)
    s.paint("metal1", vss_m1)
    ntap = rows["ntap"]
    s.paint("nsubdiff", _r(NW_TAP, ntap, width - NW_TAP, ntap + TAP_H))
    s.paint("nsubdiffcont", _r(NW_TAP + 0.07, ntap + TAP_H / 2 - 0.08, width - NW_TAP - 0.07,
                               ntap + TAP_H / 2 + 0.08))
    vdd_m1 = _r(0, ntap, width, h)
    s.paint("metal1", vdd_m1)
    s.paint("nwell", _r(0, rows["nw"], width, h))
    if width > WIDTH_MAX_UM:
        raise ValueError(f"the sizes make the cell {width:g} um wide, over its "
                         f"{WIDTH_MAX_UM:g} um (ldp_um {p.ldp_um}, ldn_um {p.ldn_um}, "
                         f"lk_um {p.lk_um})")
    s.lines.append(f"property FIXED_BBOX {{0 0 {width:g} {h:g}}}")
    lay.size = (width, h)
    lay.pins = {"in": in_pad, "en": en_pad, "enb": enb_pad, "vdd": vdd_m1, "vss": vss_m1}
    gmcell.label_ports(s, [("in", "metal2", in_pad), ("en", "metal2", en_pad),
                           ("enb", "metal2", enb_pad), ("vdd", "metal1", vdd_m1),
                           ("vss", "metal1", vss_m1)])
    return lay


def add_arguments(ap: argparse.ArgumentParser) -> None:
    gmcell.add_arguments(ap, EnbufParams)


def from_arguments(args) -> EnbufParams:
    return gmcell.from_arguments(args, EnbufParams)


def main(argv=None) -> int:
    return gmcell.command(argv, "enbuf", EnbufParams, device_table, layout_script)


if __name__ == "__main__":
    sys.exit(main())
