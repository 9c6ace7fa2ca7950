# ----------------------------------------------------------------------------
# capswitch.py  Integrate, readout and reset switches of one half
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

from .. import kitgeom, tech, xschem
from ..magic import MagicScript, Rect
from . import gmcell
from .gmcell import Placer

PORTS = ("g", "c1", "c2", "out", "m1", "m2", "vref", "int1", "int1b", "int2", "int2b",
         "rd1", "rd1b", "rd2", "rd2b", "rst1", "rst2", "vdd", "vss")
PORT_DIRS = {"g": "inout", "c1": "inout", "c2": "inout", "out": "out", "m1": "inout",
             "m2": "inout", "vref": "in", "vdd": "inout", "vss": "inout"}

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Size fields by device, width or length
SIZES = {
    "int_wn_um": (NMOS, "w"), "int_ln_um": (NMOS, "l"),
    "int_wp_um": (PMOS, "w"), "int_lp_um": (PMOS, "l"),
    "rd_wn_um": (NMOS, "w"), "rd_ln_um": (NMOS, "l"),
    "rd_wp_um": (PMOS, "w"), "rd_lp_um": (PMOS, "l"),
    "rst_wn_um": (NMOS, "w"), "rst_ln_um": (NMOS, "l"),
    "weak_wn_um": (NMOS, "w"), "weak_ln_um": (NMOS, "l"),
}


def check_params(p) -> None:
    """Refuse another kit, and a size that is no number, lies outside the kit's generator
    limits or is off the grid."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    for name, (device, kind) in SIZES.items():
        lim = tech.MOS_LIMITS[device]
        tech.check_length(name, getattr(p, name), lim[f"{kind}_min"], lim[f"{kind}_max"])


@dataclass(frozen=True)
class CapSwitchParams:
    """Switch sizes in um."""
    int_wn_um: float = 4.0     # integrate, g to a cap
    int_ln_um: float = 0.13
    int_wp_um: float = 8.0
    int_lp_um: float = 0.13
    rd_wn_um: float = 4.0      # readout, a cap to out
    rd_ln_um: float = 0.13
    rd_wp_um: float = 8.0
    rd_lp_um: float = 0.13
    rst_wn_um: float = 4.0     # reset, a cap to m1 or m2
    rst_ln_um: float = 0.13
    weak_wn_um: float = 0.3    # m1 or m2 to vref
    weak_ln_um: float = 1.0
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    def devices(self) -> dict:
        """Schematic devices: name -> (model, {pin: net}, w_um, l_um)."""
        devs = {}
        for k in (1, 2):
            devs[f"XNI{k}"] = (NMOS, {"d": "g", "g": f"int{k}", "s": f"c{k}", "b": "vss"},
                               self.int_wn_um, self.int_ln_um)
            devs[f"XPI{k}"] = (PMOS, {"d": "g", "g": f"int{k}b", "s": f"c{k}", "b": "vdd"},
                               self.int_wp_um, self.int_lp_um)
        for k in (1, 2):
            devs[f"XNO{k}"] = (NMOS, {"d": f"c{k}", "g": f"rd{k}", "s": "out", "b": "vss"},
                               self.rd_wn_um, self.rd_ln_um)
            devs[f"XPO{k}"] = (PMOS, {"d": f"c{k}", "g": f"rd{k}b", "s": "out", "b": "vdd"},
                               self.rd_wp_um, self.rd_lp_um)
        for k in (1, 2):
            devs[f"XNS{k}"] = (NMOS, {"d": f"c{k}", "g": f"rst{k}", "s": f"m{k}", "b": "vss"},
                               self.rst_wn_um, self.rst_ln_um)
        for k in (1, 2):
            devs[f"XNV{k}"] = (NMOS, {"d": f"m{k}", "g": f"rst{k}", "s": "vref", "b": "vss"},
                               self.weak_wn_um, self.weak_ln_um)
        return devs


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def schematic_text(p: CapSwitchParams) -> str:
    """The xschem .sch of capswitch at the sizes of p, ports in PORTS order."""
    ports = [(n, PORT_DIRS.get(n, "in")) for n in PORTS]
    return xschem.schematic(xschem.gmcell_devices(p), ports, xschem._title("capswitch"),
                            columns=3)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def gen_params(w: float, l: float, gate_top: bool, gate_via: bool) -> dict:
    return {"w": w, "l": l, "nf": 1, "m": 1, "topc": int(gate_top), "botc": int(not gate_top),
            "viasrc": 0, "viadrn": 0, "viagate": 100 if gate_via else 0}


def device_table(p: CapSwitchParams) -> dict:
    """Generator calls by kind. The NMOS gates route on Metal1 and carry no via, so that
    Metal2 crosses their rows anywhere; the PMOS gates take the generator's via to a stub."""
    return {
        "int_n": (NMOS, gen_params(p.int_wn_um, p.int_ln_um, False, False)),
        "rd_n": (NMOS, gen_params(p.rd_wn_um, p.rd_ln_um, False, False)),
        "int_p": (PMOS, gen_params(p.int_wp_um, p.int_lp_um, True, True)),
        "rd_p": (PMOS, gen_params(p.rd_wp_um, p.rd_lp_um, True, True)),
        "rst_n": (NMOS, gen_params(p.rst_wn_um, p.rst_ln_um, True, False)),
        "weak_n": (NMOS, gen_params(p.weak_wn_um, p.weak_ln_um, True, False)),
    }


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
SD_GAP = gmcell.SD_GAP      # contact to contact between devices in a row
M1_SPACE = 0.22             # M1.e beside a wide line over 1 um (M1.b 0.18)
M2_SPACE = 0.21             # M2.b
LINE = 0.2                  # Metal2 line and Metal1 track
VIA = 0.2                   # one 0.19 um Via1 cut with Magic's border
PAD = 0.3                   # metal round a via, 0.055 um past the cut (V1.c1, M2.c1)
CONT = 0.13                 # half a diffusion contact's Metal1
EDGE = 0.12                 # metal to the top and bottom edges
COLUMN = 0.45               # pitch of the control columns at the sides
COLUMN_GAP = 0.35           # devices to the innermost column
PIN_Y = 0.75                # bottom links, high enough for the pins under them to meet M2.d
PIN_LEN = 0.5               # labelled length of a pin
STRIP_H = 0.4               # substrate tap strip
NTAP_H = tech.RULES["ntap_min_width"]
TAP_INSET = 0.2             # tap diffusion to the side edges, for pSD.b to a neighbour's
NW_P = tech.RULES["NW.c_encl_pdiff"]
NW_TAP = tech.RULES["NW.e_encl_ntap"]
DIFF_INSET = 0.07           # a diffusion contact's Metal1 inside its diffusion
LATCHUP = 20.0              # any diffusion to a tie of its well or substrate (LU.a, LU.b)

# The g and out risers run side by side to the top edge, 0.5 um either side of the middle.
# At M2.b apart the extraction put 1.5 fF from out onto g, here 0.5 fF, and the reset row
# sets the cell's width at the default sizes anyway.
RISER = 0.5


def _r(x0, y0, x1, y1) -> Rect:
    return Rect(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


@dataclass(frozen=True)
class Plan:
    """Gate centres (x from the middle line) and the heights of the rows and routing levels."""
    gates: dict             # switch -> gate centre x on the left (the right half mirrors)
    x_cap: float            # c1's connector and drop through the switch rows
    columns: tuple          # rst1, int1, rd1 control columns, outermost first
    half_width: float
    y: dict


def _plan(p: CapSwitchParams, geom: dict) -> Plan:
    int_n, rd_n, int_p, rd_p, rst_n, weak_n = (
        geom[k] for k in ("int_n", "rd_n", "int_p", "rd_p", "rst_n", "weak_n"))
    half_int, half_rd = max(int_n.half, int_p.half), max(rd_n.half, rd_p.half)

    # Switch rows: integrate pair about the middle, readout pair outside it
    strip_half = (int_p.gate_m2.x1 - int_p.gate_m2.x0) / 2
    x_int = tech.snap(max(half_int + SD_GAP / 2, RISER + LINE / 2 + M2_SPACE + strip_half))
    gates = {"int": -x_int, "rd": tech.snap(-x_int - half_int - SD_GAP - half_rd)}
    x_cap = tech.snap(-x_int - half_int - SD_GAP / 2)

    # Reset row: the weak pair about the middle, the reset switches outside it
    gates["weak"] = tech.snap(-SD_GAP / 2 - weak_n.half)
    gates["rst"] = tech.snap(gates["weak"] - weak_n.half - SD_GAP - rst_n.half)

    # Control columns outside the widest row
    x_min = min(gates[k] - g.labels["D"][0] - g.half
                for k, g in (("int", int_n), ("int", int_p), ("rd", rd_n), ("rd", rd_p),
                             ("rst", rst_n), ("weak", weak_n)))
    inner = tech.snap(x_min - COLUMN_GAP)
    columns = (tech.snap(inner - 2 * COLUMN), tech.snap(inner - COLUMN), inner)
    half_width = tech.snap(-columns[0] + PAD / 2 + EDGE)

    # Heights from the bottom edge
    y = {"pin": EDGE, "link": PIN_Y}
    y["reset"] = tech.snap(PIN_Y + PAD / 2)     # reset contacts' Metal1 bottom
    pad_top = max(y["reset"] - g.sd_m1["D"].y0 + g.gate_m1.y1 for g in (rst_n, weak_n))
    y["rst"] = tech.snap(pad_top + LINE / 2)
    y["vss"] = tech.snap(y["rst"] + PAD / 2 + M1_SPACE)
    y["int"] = tech.snap(y["vss"] + STRIP_H + M1_SPACE + PAD / 2)
    y["rd"] = tech.snap(y["int"] + PAD + M1_SPACE)
    y["nmos"] = tech.snap(y["rd"] + LINE / 2 + M1_SPACE
                          + max(g.sd_m1["D"].y1 - g.gate_m1.y0 for g in (int_n, rd_n)))
    y["cap"] = tech.snap(y["nmos"] + PAD / 2)
    y["out"] = tech.snap(y["cap"] + PAD + M2_SPACE)
    y["g"] = tech.snap(y["out"] + PAD + M2_SPACE)
    y["pmos"] = tech.snap(y["g"] + PAD / 2)     # PMOS contacts' Metal1 bottom
    pad_top = max(y["pmos"] - g.sd_m1["D"].y0 + g.gate_m1.y1 for g in (int_p, rd_p))
    y["ntap"] = tech.snap(pad_top + M1_SPACE)
    y["nwell"] = tech.snap(y["pmos"] - DIFF_INSET - NW_P)
    y["top"] = tech.snap(y["ntap"] + NTAP_H + NW_TAP)

    # Far end of each row to its tap strip, which lies on one side only
    reach = {"int_wn_um and rd_wn_um": y["nmos"] + DIFF_INSET - y["vss"] - STRIP_H,
             "int_wp_um and rd_wp_um": y["ntap"] - y["pmos"] + DIFF_INSET,
             "rst_wn_um and weak_wn_um": y["vss"] - y["reset"] + DIFF_INSET}
    for names, distance in reach.items():
        if distance > LATCHUP:
            widths = " and ".join(f"{getattr(p, n):g}" for n in names.split(" and "))
            raise ValueError(f"{names} ({widths} um): the row's far end is {distance:.2f} um "
                             f"from its tap strip, over the {LATCHUP:g} um of LU.a and LU.b")
    return Plan(gates, x_cap, columns, half_width, y)


class Layout:
    """The drawing of one capswitch, x from its left edge."""

    def __init__(self, p: CapSwitchParams, geom: dict, cell: str):
        self.p, self.geom = p, geom
        self.plan = _plan(p, geom)
        self.s = MagicScript(cell)
        self.pl = Placer(self.s, geom, device_table(p))
        self.middle = self.plan.half_width
        self.width = tech.snap(2 * self.plan.half_width)
        self.height = self.plan.y["top"]
        self.pins = {}

    def x(self, offset: float, side: int = -1) -> float:
        """A left-half offset from the middle line, on side -1 (left) or +1 (mirrored)."""
        return tech.snap(self.middle - side * offset)

    def via(self, x: float, y: float, vertical: bool = True) -> None:
        """Via1 with Metal1 round it and a Metal2 pad along a vertical or horizontal line."""
        h = VIA / 2
        self.s.paint("metal1", _r(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        self.s.paint("via1", _r(x - h, y - h, x + h, y + h))
        if vertical:
            self.s.paint("metal2", _r(x - LINE / 2, y - PAD / 2, x + LINE / 2, y + PAD / 2))
        else:
            self.s.paint("metal2", _r(x - PAD / 2, y - LINE / 2, x + PAD / 2, y + LINE / 2))

    def line(self, x: float, y0: float, y1: float) -> Rect:
        """A vertical Metal2 line."""
        r = _r(x - LINE / 2, min(y0, y1), x + LINE / 2, max(y0, y1))
        self.s.paint("metal2", r)
        return r

    def put(self, inst: str, kind: str, x_gate: float, y_contact: float, bottom: bool) -> None:
        """A device by its gate centre, its contacts' Metal1 bottom (or top) at y_contact."""
        g = self.geom[kind]
        edge = g.sd_m1["D"].y0 if bottom else g.sd_m1["D"].y1
        self.pl.put(inst, "D", tech.snap(x_gate - g.half),
                    tech.snap(y_contact - edge + g.labels["D"][1]), kind=kind)

    def out_via(self, side: int) -> float:
        """x of a half's via from its readout contacts to the out bar, midway between them."""
        t = "D" if side < 0 else "S"
        k = 1 if side < 0 else 2
        return tech.snap((self.pl.at(f"xno{k}", t)[0] + self.pl.at(f"xpo{k}", t)[0]) / 2)

    def gate_pad(self, inst: str) -> Rect:
        return self.pl.moved(inst, self.pl.g(inst).gate_m1)

    def gate_to(self, inst: str, y: float) -> None:
        """Metal1 from a gate contact up or down to a track centred at y."""
        pad = self.gate_pad(inst)
        xc = (pad.x0 + pad.x1) / 2
        lo, hi = min(pad.y0, y - LINE / 2), max(pad.y1, y + LINE / 2)
        self.s.paint("metal1", _r(xc - LINE / 2, lo, xc + LINE / 2, hi))

    def track(self, x_column: float, x_end: float, y: float) -> None:
        """A Metal1 track from a control column's via to x_end."""
        self.s.paint("metal1", _r(min(x_column, x_end) - PAD / 2, y - LINE / 2,
                                  max(x_column, x_end) + PAD / 2, y + LINE / 2))

    def extend(self, inst: str, t: str, y: float) -> Rect:
        """A contact's Metal1 grown to y."""
        c = self.pl.sd(inst, t)
        r = _r(c.x0, min(c.y0, y), c.x1, max(c.y1, y))
        self.s.paint("metal1", r)
        return r

    def join(self, a: tuple, b: tuple, y0: float, y1: float) -> None:
        """Metal1 from contact a's left edge to contact b's right edge, y0 to y1."""
        ra, rb = self.pl.sd(*a), self.pl.sd(*b)
        self.s.paint("metal1", _r(min(ra.x0, rb.x0), y0, max(ra.x1, rb.x1), y1))


def _half(lay: Layout, side: int) -> None:
    """One cap's switches and routing: side -1 for cap 1 (left), +1 for cap 2 (right)."""
    s, pl, plan, y = lay.s, lay.pl, lay.plan, lay.plan.y
    k = 1 if side < 0 else 2
    gx = {key: lay.x(v, side) for key, v in plan.gates.items()}
    inward, outward = ("S", "D") if side < 0 else ("D", "S")
    int_n, int_p, rd_n, rd_p, rst_n, weak_n = (
        f"x{t}{k}" for t in ("ni", "pi", "no", "po", "ns", "nv"))
    top = y["top"] - EDGE

    s.comment(f"switches of cap {k}")
    lay.put(int_n, "int_n", gx["int"], y["nmos"], bottom=False)
    lay.put(rd_n, "rd_n", gx["rd"], y["nmos"], bottom=False)
    lay.put(int_p, "int_p", gx["int"], y["pmos"], bottom=True)
    lay.put(rd_p, "rd_p", gx["rd"], y["pmos"], bottom=True)
    lay.put(rst_n, "rst_n", gx["rst"], y["reset"], bottom=True)
    lay.put(weak_n, "weak_n", gx["weak"], y["reset"], bottom=True)

    s.comment(f"c{k}: links on both rows, a connector between them, a drop to the reset switch")
    x_cap = lay.x(plan.x_cap, side)
    lay.join((rd_n, inward), (int_n, outward), y["nmos"] - CONT, y["cap"] + PAD / 2)
    lay.join((rd_p, inward), (int_p, outward), y["g"] - PAD / 2, y["pmos"] + CONT)
    s.paint("metal1", _r(x_cap - CONT, y["nmos"], x_cap + CONT, y["pmos"]))
    lay.via(x_cap, y["cap"])
    y_jog = tech.snap(y["vss"] + STRIP_H / 2)
    lay.line(x_cap, y["cap"] + PAD / 2, y_jog - LINE / 2)
    x_reset = pl.at(rst_n, outward)[0]
    s.paint("metal2", _r(min(x_cap, x_reset) - LINE / 2, y_jog - LINE / 2,
                         max(x_cap, x_reset) + LINE / 2, y_jog + LINE / 2))
    lay.extend(rst_n, outward, y["link"] - PAD / 2)
    lay.via(x_reset, y["link"])
    lay.pins[f"c{k}"] = lay.line(x_reset, y["pin"], y_jog + LINE / 2)

    s.comment(f"m{k}: reset switch to weak switch under the row, a pin below")
    lay.join((rst_n, inward), (weak_n, outward), y["link"] - PAD / 2, y["reset"] + CONT)
    x_mid = tech.snap((pl.at(rst_n, inward)[0] + pl.at(weak_n, outward)[0]) / 2)
    lay.via(x_mid, y["link"])
    lay.pins[f"m{k}"] = lay.line(x_mid, y["pin"], y["link"] + PAD / 2)

    s.comment("out: the edge contacts of both readout switches, bridged, one via to the bar")
    lower, upper = pl.sd(rd_n, outward), pl.sd(rd_p, outward)
    s.paint("metal1", _r(lower.x0, lower.y1 - CONT, lower.x1, y["out"]))
    s.paint("metal1", _r(upper.x0, y["out"], upper.x1, upper.y0 + CONT))
    s.paint("metal1", _r(min(lower.x0, upper.x0), y["out"] - PAD / 2, max(lower.x1, upper.x1),
                         y["out"] + PAD / 2))
    lay.via(lay.out_via(side), y["out"], vertical=False)

    s.comment(f"gates of cap {k}: NMOS on Metal1 tracks to the side columns, PMOS stubs up")
    rst_col, int_col, rd_col = (lay.x(c, side) for c in plan.columns)
    lay.gate_to(int_n, y["int"])
    lay.track(int_col, gx["int"], y["int"])
    lay.gate_to(rd_n, y["rd"])
    lay.track(rd_col, gx["rd"], y["rd"])
    lay.gate_to(rst_n, y["rst"])
    lay.gate_to(weak_n, y["rst"])
    lay.track(rst_col, gx["weak"], y["rst"])
    for name, col, y_track in ((f"rst{k}", rst_col, y["rst"]), (f"int{k}", int_col, y["int"]),
                               (f"rd{k}", rd_col, y["rd"])):
        lay.via(col, y_track)
        lay.pins[name] = lay.line(col, y_track - PAD / 2, top)
    for name, inst in ((f"int{k}b", int_p), (f"rd{k}b", rd_p)):
        strip = pl.gate(inst)
        lay.pins[name] = lay.line(tech.snap((strip.x0 + strip.x1) / 2), strip.y0, top)


def _middle(lay: Layout) -> None:
    """g, out and vref: the nets that the two halves share."""
    s, y = lay.s, lay.plan.y
    mid, top = lay.middle, y["top"] - EDGE

    s.comment("g: both integrate pairs' inner contacts, a connector, a riser to the top")
    lay.join(("xni1", "S"), ("xni2", "D"), y["nmos"] - CONT, y["cap"] + PAD / 2)
    lay.join(("xpi1", "S"), ("xpi2", "D"), y["g"] - PAD / 2, y["pmos"] + CONT)
    s.paint("metal1", _r(mid - CONT, y["nmos"], mid + CONT, y["pmos"]))
    lay.via(mid - RISER, y["g"])
    lay.pins["g"] = lay.line(mid - RISER, y["g"] - PAD / 2, top)

    s.comment("out: a Metal2 bar across the readout contacts, a riser to the top")
    s.paint("metal2", _r(lay.out_via(-1) - PAD / 2, y["out"] - LINE / 2,
                         lay.out_via(+1) + PAD / 2, y["out"] + LINE / 2))
    lay.pins["out"] = lay.line(mid + RISER, y["out"] - LINE / 2, top)

    s.comment("vref: the weak switches' inner contacts, a pin below")
    lay.join(("xnv1", "S"), ("xnv2", "D"), y["link"] - PAD / 2, y["reset"] + CONT)
    lay.via(mid, y["link"])
    lay.pins["vref"] = lay.line(mid, y["pin"], y["link"] + PAD / 2)


def _rails(lay: Layout) -> None:
    s, y, w = lay.s, lay.plan.y, lay.width

    s.comment("substrate tap strip on vss between the NMOS rows")
    y0, y1 = y["vss"], tech.snap(y["vss"] + STRIP_H)
    yc = tech.snap((y0 + y1) / 2)
    s.paint("psubdiff", _r(TAP_INSET, y0, w - TAP_INSET, y1))
    s.paint("psubdiffcont", _r(TAP_INSET + 0.07, yc - 0.08, w - TAP_INSET - 0.07, yc + 0.08))
    lay.pins["vss"] = _r(0, y0, w, y1)
    s.paint("metal1", lay.pins["vss"])

    s.comment("n-tap strip on vdd along the top, n-well over it and the PMOS row")
    y0, y1 = y["ntap"], tech.snap(y["ntap"] + NTAP_H)
    yc = tech.snap((y0 + y1) / 2)
    s.paint("nsubdiff", _r(NW_TAP, y0, w - NW_TAP, y1))
    s.paint("nsubdiffcont", _r(NW_TAP + 0.07, yc - 0.08, w - NW_TAP - 0.07, yc + 0.08))
    lay.pins["vdd"] = _r(0, y0, w, y1)
    s.paint("metal1", lay.pins["vdd"])
    s.paint("nwell", _r(0, y["nwell"], w, y["top"]))


def draw(p: CapSwitchParams, geom: dict, cell: str = "capswitch") -> Layout:
    """Draw capswitch on a fresh MagicScript; geom is kitgeom.probe(device_table(p))."""
    lay = Layout(p, geom, cell)
    _half(lay, -1)
    _half(lay, +1)
    _middle(lay)
    _rails(lay)
    lay.s.lines.append(f"property FIXED_BBOX {{0 0 {lay.width:g} {lay.height:g}}}")

    # Port labels on the pins' outer ends
    for k, name in enumerate(PORTS, start=1):
        r = lay.pins[name]
        if name in ("vdd", "vss"):
            lay.s.label(name, "metal1", r, port=k)
        elif r.y0 <= EDGE:
            lay.s.label(name, "metal2", _r(r.x0, r.y0, r.x1, r.y0 + PIN_LEN), port=k)
        else:
            lay.s.label(name, "metal2", _r(r.x0, r.y1 - PIN_LEN, r.x1, r.y1), port=k)
    return lay


def layout_script(p: CapSwitchParams, geom: dict, cell: str = "capswitch",
                  gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Magic Tcl of capswitch, its box from the origin (FIXED_BBOX)."""
    return draw(p, geom, cell).s.finish(gds_path, lef_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def add_arguments(ap: argparse.ArgumentParser) -> None:
    gmcell.add_arguments(ap, CapSwitchParams)


def from_arguments(args) -> CapSwitchParams:
    return gmcell.from_arguments(args, CapSwitchParams)


def main(argv=None) -> int:
    def build(args):
        p = from_arguments(args)
        return layout_script(p, kitgeom.probe(device_table(p)), cell=args.cell, gds_path=args.gds,
                             lef_path=args.lef)
    return gmcell.tcl_command(argv, "capswitch", add_arguments, build)


if __name__ == "__main__":
    sys.exit(main())
