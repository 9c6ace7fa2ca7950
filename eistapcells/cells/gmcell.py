# ----------------------------------------------------------------------------
# gmcell.py  Push-pull gm unit with enable switches
# ----------------------------------------------------------------------------
"""gmcell: the push-pull inverter gm unit with enable switches in its source legs.

    vddg -[XMPS, gate enb]- sp -[XMP, gate in]- out -[XMN1 .. XMNk, gate in]- sn -[XMNS, gate en]- vss

The inverter's NMOS is k equal devices in series (the kit's generator draws at most 29 um), which
keeps its overdrive, and so gm*ro and gm/I, in range at the fast and hot corner.

Layout: two rows of horizontal devices (gate length along x), PMOS above in one n-well with its
tap, NMOS below with a substrate tap; both rows end at the shared output on the right.
Ports: in out en enb vddg vss, labelled on metal in the top cell. The placer, taps, in bridge
and pins below also draw the steered variant (gmcell_steer.py).
"""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass, fields

from .. import kitgeom, tech
from ..magic import MagicScript, Rect

PORTS = ("in", "out", "en", "enb", "vddg", "vss")
PMOS_FIELDS = ("wp_um", "lp_um", "wsp_um", "lsp_um")


def check_params(p) -> None:
    """Refuse another kit, a series count out of 1..4, and any size (every field but kit and
    nser_n: w* a width, l* a length, in um) that is no finite number, is outside the kit's range
    or is off the grid; each message names the parameter and the limit."""
    check_sizes(p, {"nser_n": (1, 4)}, PMOS_FIELDS)


def check_sizes(p, counts: dict, pmos_fields) -> None:
    """check_params of a cell of kit MOS: counts {field: (lo, hi)} are whole numbers, every other
    field but kit a size (a PMOS size where named in pmos_fields)."""
    if p.kit != tech.KIT:
        raise ValueError(f"kit: {p.kit!r} is not supported; only {tech.KIT} is")
    for name, (lo, hi) in counts.items():
        n = getattr(p, name)
        if isinstance(n, bool) or not isinstance(n, numbers.Integral) or not lo <= n <= hi:
            raise ValueError(f"{name}: {n!r} must be a whole number from {lo} to {hi}")
    for f in fields(p):
        if f.name == "kit" or f.name in counts:
            continue
        value = getattr(p, f.name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{f.name}: {value!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{f.name}: {value!r} is not a finite number")
        device = "sg13_lv_pmos" if f.name in pmos_fields else "sg13_lv_nmos"
        lim = tech.MOS_LIMITS[device]
        lo, hi = (lim["w_min"], lim["w_max"]) if f.name.startswith("w") \
            else (lim["l_min"], lim["l_max"])
        if not lo <= value <= hi:
            raise ValueError(f"{f.name}: {value} um is outside the kit's range "
                             f"{lo}..{hi} um for {device}")
        if not tech.on_grid(value):
            raise ValueError(f"{f.name}: {value} um is off the {tech.GRID_UM} um "
                             f"manufacturing grid")


@dataclass(frozen=True)
class GmCellParams:
    """Device sizes in um. Defaults: the provisional unit of the gm unit cell issue."""
    wn_um: float = 0.15    # NMOS of the inverter: each of nser_n devices in series
    ln_um: float = 29.0
    nser_n: int = 2
    wp_um: float = 0.15    # PMOS of the inverter
    lp_um: float = 6.0
    wsn_um: float = 0.15   # NMOS enable switch
    lsn_um: float = 0.13
    wsp_um: float = 0.15   # PMOS enable switch
    lsp_um: float = 0.13
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    def devices(self) -> dict:
        """Schematic devices: name -> (model, {pin: net}, w_um, l_um)."""
        devs = {
            "XMPS": ("sg13_lv_pmos", {"d": "sp", "g": "enb", "s": "vddg", "b": "vddg"},
                     self.wsp_um, self.lsp_um),
            "XMP": ("sg13_lv_pmos", {"d": "out", "g": "in", "s": "sp", "b": "vddg"},
                    self.wp_um, self.lp_um),
        }
        nets = ["out"] + [f"nm{i}" for i in range(1, self.nser_n)] + ["sn"]
        for i in range(self.nser_n):
            devs[f"XMN{i + 1}"] = ("sg13_lv_nmos",
                                   {"d": nets[i], "g": "in", "s": nets[i + 1], "b": "vss"},
                                   self.wn_um, self.ln_um)
        devs["XMNS"] = ("sg13_lv_nmos", {"d": "sn", "g": "en", "s": "vss", "b": "vss"},
                        self.wsn_um, self.lsn_um)
        return devs


def gen_params(w: float, l: float, top: bool) -> dict:
    # One gate contact only (top or bottom), so no lone Metal2 island is left (M2.d); no vias on
    # the diffusion contacts, whose grown Metal1 pad would sit 0.16 um from the gate strip (M1.b).
    return {"w": w, "l": l, "nf": 1, "m": 1, "topc": int(top), "botc": int(not top),
            "viasrc": 0, "viadrn": 0}


def device_table(p: GmCellParams) -> dict:
    """The generator calls: instance -> (generator, params). Right contact S, left D.
    The series NMOS are xn1 (at the output) .. xnk; one probe serves them all."""
    return {
        "xns": ("sg13_lv_nmos", gen_params(p.wsn_um, p.lsn_um, top=False)),
        "xn": ("sg13_lv_nmos", gen_params(p.wn_um, p.ln_um, top=True)),
        "xps": ("sg13_lv_pmos", gen_params(p.wsp_um, p.lsp_um, top=True)),
        "xp": ("sg13_lv_pmos", gen_params(p.wp_um, p.lp_um, top=False)),
    }


# Layout pitches (um), each from the rule it serves.
SD_GAP = 0.60          # contact to contact between devices in a row: Act.b with the dog-bones
ROW_GAP = 0.425        # between the rows' device boxes: NW.d, Gat.b, M1.b and M2.b across it
TAP_GAP = tech.RULES["pSD.j_nfet_ptap"]   # diffusion to tap: pSD.i / pSD.j, and Act.b
PTAP_W, TAP_H = 0.60, 0.40   # pSD.k: the tap's pSD at least 0.25 um^2
NTAP_W = tech.RULES["ntap_min_width"]
PIN_EXT = 0.40         # enable pins below and above the rows, wide enough for M2.d
STRIP_GAP = 0.075      # NMOS device boxes to the substrate tap strip under them (M1.b to a gate strip)
STRIP_FROM_GATE = 0.36  # NMOS gate edge to that strip: pSD.j (0.30) and the tap's pSD enclosure
BRIDGE_MIN = 1.0       # least width of the in bridge, 0.5 um inside both gate strips' ends


def layout_script(p: GmCellParams, geom: dict, cell: str = "gmcell",
                  gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Magic Tcl that draws gmcell, its bounding box from the origin; geom is
    kitgeom.probe(device_table(p))."""
    return at_origin(lambda x, y: _draw(p, geom, cell, x, y), gds_path, lef_path)


def at_origin(draw, gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Tcl of draw(x_out, yn) -> MagicScript, drawn once to find its bounding box, then again
    shifted so that the box starts at the origin."""
    box = draw(20.0, 1.0).bbox()
    return draw(tech.snap(20.0 - box.x0), tech.snap(1.0 - box.y0)).finish(gds_path, lef_path)


class Placer:
    """Places the kit's devices on a MagicScript by one terminal's label, from their probed
    geometry, and checks every terminal again when Magic runs."""

    def __init__(self, s: MagicScript, geom: dict, table: dict):
        self.s, self.geom, self.table = s, geom, table
        self.place, self.kinds = {}, {}

    def g(self, inst: str):
        return self.geom[self.kinds[inst]]

    def put(self, inst: str, lab: str, x: float, y: float, kind: str | None = None) -> None:
        self.kinds[inst] = kind or inst
        g = self.g(inst)
        x0 = tech.snap(x - g.labels[lab][0])
        y0 = tech.snap(y - g.labels[lab][1])
        self.place[inst] = (x0, y0)
        gen, params = self.table[self.kinds[inst]]
        self.s.device(gen, inst, x0, y0, params, size=(g.width_um, g.height_um))
        for t in ("D", "S", "G"):
            self.s.expect_label(inst, t, x0 + g.labels[t][0], y0 + g.labels[t][1])

    def at(self, inst: str, lab: str) -> tuple:
        g, (x0, y0) = self.g(inst), self.place[inst]
        return (tech.snap(x0 + g.labels[lab][0]), tech.snap(y0 + g.labels[lab][1]))

    def moved(self, inst: str, r: Rect) -> Rect:
        x0, y0 = self.place[inst]
        return Rect(tech.snap(r.x0 + x0), tech.snap(r.y0 + y0), tech.snap(r.x1 + x0),
                    tech.snap(r.y1 + y0))

    def sd(self, inst: str, t: str) -> Rect:
        """The Metal1 over a diffusion contact, "D" (left) or "S" (right), placed."""
        return self.moved(inst, self.g(inst).sd_m1[t])

    def gate(self, inst: str) -> Rect:
        """The Metal2 over the gate contact, placed."""
        return self.moved(inst, self.g(inst).gate_m2)


M1_HALF = tech.RULES["M1.a_width"] / 2


def row_pitch(lower: list, upper: list) -> float:
    """Row line to row line: the device boxes of the two rows ROW_GAP apart."""
    top_n = max(g.height_um - g.labels["D"][1] for g in lower)
    bot_p = max(g.labels["D"][1] for g in upper)
    return top_n + ROW_GAP + bot_p


def link(s: MagicScript, pl: Placer, a: str, b: str) -> None:
    """Metal1 on a's row line from a's right contact to b's left contact."""
    ra, rb = pl.sd(a, "S"), pl.sd(b, "D")
    y = pl.at(a, "S")[1]
    s.paint("metal1", Rect(ra.x0, y - M1_HALF, rb.x1, y + M1_HALF))


def substrate_taps(s: MagicScript, pl: Placer, left: str, name: str, yn: float,
                   nmos: list, w_max_um: float, x_end: float) -> Rect:
    """A substrate tap beside the NMOS row's leftmost device, tied to its left contact, and a
    tap strip under the row up to x_end; returns the vss Metal1 that joins them."""
    s.comment(f"substrate tap beside {name}, tied to its left contact: vss")
    dl = pl.sd(left, "D").x0 - 0.07   # left edge of the device's diffusion
    ptap = Rect(tech.snap(dl - TAP_GAP - PTAP_W), yn - TAP_H / 2, tech.snap(dl - TAP_GAP),
                yn + TAP_H / 2)
    s.paint("psubdiff", ptap)
    cx = tech.snap((ptap.x0 + ptap.x1) / 2)
    s.paint("psubdiffcont", Rect(cx - 0.08, yn - 0.08, cx + 0.08, yn + 0.08))
    s.paint("metal1", Rect(ptap.x0 + 0.05, yn - M1_HALF, pl.sd(left, "D").x1, yn + M1_HALF))
    s.comment("a substrate tap strip under the whole NMOS row: no N+ diffusion is more than")
    s.comment("20 um from a tie (LU.b); clear of the switch's gate strip above it (M1.b)")
    bot_n = max(g.labels["D"][1] for g in nmos)
    below = max(bot_n + STRIP_GAP, w_max_um / 2 + STRIP_FROM_GATE)
    strip = Rect(ptap.x0, tech.snap(yn - below - TAP_H), tech.snap(x_end),
                 tech.snap(yn - below))
    s.paint("psubdiff", strip)
    sy = tech.snap((strip.y0 + strip.y1) / 2)
    s.paint("psubdiffcont", Rect(strip.x0 + 0.07, sy - 0.08, strip.x1 - 0.07, sy + 0.08))
    s.paint("metal1", Rect(strip.x0 + 0.02, sy - 0.13, strip.x1 - 0.02, sy + 0.13))
    vss_m1 = Rect(ptap.x0 + 0.05, sy - 0.13, ptap.x1 - 0.05, yn + 0.13)
    s.paint("metal1", vss_m1)
    return vss_m1


def nwell_tap(s: MagicScript, pl: Placer, left: str, name: str, yp: float,
              pdiff_half_um: float, x_pdiff_end: float) -> Rect:
    """An n-tap beside the PMOS row's leftmost device, tied to its left contact, and the n-well
    over the row up to the P+ diffusion's right edge x_pdiff_end; returns the vddg Metal1."""
    s.comment(f"n-well tap beside {name}, tied to its left contact: vddg (the PMOS bodies)")
    dl = pl.sd(left, "D").x0 - 0.07
    ntap = Rect(tech.snap(dl - TAP_GAP - NTAP_W), yp - TAP_H / 2, tech.snap(dl - TAP_GAP),
                yp + TAP_H / 2)
    s.paint("nsubdiff", ntap)
    s.paint("nsubdiffcont", Rect(ntap.x0 + 0.07, yp - 0.08, ntap.x1 - 0.07, yp + 0.08))
    vddg_m1 = Rect(ntap.x0 + 0.02, yp - 0.13, ntap.x1 - 0.02, yp + 0.13)
    s.paint("metal1", vddg_m1)
    s.paint("metal1", Rect(ntap.x0 + 0.02, yp - M1_HALF, pl.sd(left, "D").x1, yp + M1_HALF))
    half = tech.snap(max(pdiff_half_um + tech.RULES["NW.c_encl_pdiff"],
                         TAP_H / 2 + tech.RULES["NW.e_encl_ntap"]))
    well = Rect(ntap.x0 - tech.RULES["NW.e_encl_ntap"], yp - half,
                tech.snap(x_pdiff_end + tech.RULES["NW.c_encl_pdiff"]), yp + half)
    s.paint("nwell", well)
    return vddg_m1


def in_bridge(s: MagicScript, pl: Placer, p, chain: list, pmos: str) -> Rect:
    """in: Metal2 along the series NMOS gate strips, and a bridge up to the PMOS gate strip;
    p has ln_um and lp_um, named in the refusal."""
    s.comment("in: Metal2 along the series NMOS gate strips, and a bridge up to the PMOS gate strip")
    strips = [pl.gate(inst) for inst in chain]
    if len(chain) > 1:
        s.paint("metal2", Rect(strips[-1].x0, strips[0].y0, strips[0].x1, strips[0].y1))
    gn_m2, gp_m2 = strips[0], pl.gate(pmos)
    bx0 = tech.snap(max(gn_m2.x0, gp_m2.x0) + 0.5)
    bx1 = tech.snap(min(gn_m2.x1, gp_m2.x1) - 0.5)
    if bx1 - bx0 < BRIDGE_MIN:
        raise ValueError(f"ln_um {p.ln_um} um and lp_um {p.lp_um} um: the NMOS and PMOS gate "
                         f"strips overlap too little for the in bridge (the shorter gate must "
                         f"be about 2.3 um or more)")
    in_m2 = Rect(bx0, gn_m2.y0, bx1, gp_m2.y1)
    s.paint("metal2", in_m2)
    return in_m2


def gate_pin(s: MagicScript, pl: Placer, inst: str, down: bool) -> Rect:
    """A Metal2 pin grown PIN_EXT from a gate strip, below it or above it."""
    e = pl.gate(inst)
    r = Rect(e.x0 - 0.05, tech.snap(e.y0 - PIN_EXT), e.x1 + 0.05, e.y1) if down \
        else Rect(e.x0 - 0.05, e.y0, e.x1 + 0.05, tech.snap(e.y1 + PIN_EXT))
    s.paint("metal2", r)
    return r


def label_ports(s: MagicScript, pins: list) -> None:
    """pins: [(name, layer, Rect)] in port order."""
    for i, (name, layer, r) in enumerate(pins, start=1):
        s.label(name, layer, r, port=i)


def place_chain(pl, nser_n: int, x_right: float, yn: float) -> tuple:
    """The series NMOS xn1 .. xnk leftwards from x_right (xn1's S there) on the NMOS row line;
    returns their names and the x where the next device's right contact goes."""
    x = x_right
    chain = [f"xn{i}" for i in range(1, nser_n + 1)]
    for inst in chain:
        pl.put(inst, "S", x, yn, kind="xn")
        x = pl.at(inst, "D")[0] - SD_GAP
    return chain, x


def _draw(p: GmCellParams, geom: dict, cell: str, x_out: float, yn: float) -> MagicScript:
    s = MagicScript(cell)
    pl = Placer(s, geom, device_table(p))
    gn, gns, gp, gps = geom["xn"], geom["xns"], geom["xp"], geom["xps"]
    # Row lines run through the diffusion contacts; the rows' device boxes keep ROW_GAP apart.
    yp = tech.snap(yn + row_pitch([gn, gns], [gp, gps]))
    # Right-align both rows on the output contact.
    s.comment("NMOS row: vss | XMNS (en) | sn | XMNk .. XMN1 (in) | out")
    chain, x = place_chain(pl, p.nser_n, x_out, yn)
    pl.put("xns", "S", x, yn)
    s.comment("PMOS row: vddg | XMPS (enb) | sp | XMP (in) | out")
    pl.put("xp", "S", x_out, yp)
    pl.put("xps", "S", pl.at("xp", "D")[0] - SD_GAP, yp)

    s.comment("internal nodes (sn, the series NMOS nodes, sp): Metal1 from contact to contact")
    for a, b in [("xns", chain[-1]), ("xps", "xp")] + list(zip(chain[:0:-1], chain[-2::-1])):
        link(s, pl, a, b)

    vss_m1 = substrate_taps(s, pl, "xns", "XMNS", yn, [gn, gns], max(p.wn_um, p.wsn_um),
                            x_out + 0.3)
    pdiff_half = max(p.wp_um / 2, p.wsp_um / 2, 0.15)   # 0.15: the contacts' dog-bone
    vddg_m1 = nwell_tap(s, pl, "xps", "XMPS", yp, pdiff_half, x_out + 0.15)
    in_m2 = in_bridge(s, pl, p, chain, "xp")

    s.comment("out: Metal1 from the NMOS to the PMOS output contact, clear of the gate strips;")
    s.comment("a via to a Metal2 pin halfway")
    on, op_ = pl.at("xn1", "S"), pl.at("xp", "S")
    out_m1 = Rect(x_out, on[1] - 0.08, x_out + 0.26, op_[1] + 0.08)
    s.paint("metal1", out_m1)
    ym = tech.snap((on[1] + op_[1]) / 2)
    s.paint("via1", Rect(x_out + 0.03, ym - 0.1, x_out + 0.23, ym + 0.1))
    out_m2 = Rect(x_out - 0.02, ym - 0.25, x_out + 0.28, ym + 0.25)
    s.paint("metal2", out_m2)

    s.comment("en below XMNS, enb above XMPS: Metal2 pins grown from the gate strips")
    en_m2 = gate_pin(s, pl, "xns", down=True)
    enb_m2 = gate_pin(s, pl, "xps", down=False)

    label_ports(s, [("in", "metal2", in_m2), ("out", "metal2", out_m2),
                    ("en", "metal2", en_m2), ("enb", "metal2", enb_m2),
                    ("vddg", "metal1", vddg_m1), ("vss", "metal1", vss_m1)])
    return s


def add_arguments(ap: argparse.ArgumentParser, cls=None) -> None:
    """One option a size parameter (--wn-um, --ln-um, --nser-n, ...) of cls (default
    GmCellParams), with its defaults."""
    for f in fields(cls or GmCellParams):
        kind = {"kit": str, "nser_n": int, "nf": int}.get(f.name, float)
        ap.add_argument("--" + f.name.replace("_", "-"), dest=f.name, type=kind, default=f.default)


def from_arguments(args, cls=None):
    cls = cls or GmCellParams
    return cls(**{f.name: getattr(args, f.name) for f in fields(cls)})


def command(argv, name: str, cls, table, script) -> int:
    """The command line of a gm unit generator: cls its parameters, table(p) its generator calls,
    script(p, geom, cell, gds_path, lef_path) its Magic Tcl; exit status 2 on a refusal."""
    def build(args):
        p = from_arguments(args, cls)
        return script(p, kitgeom.probe(table(p)), cell=args.cell, gds_path=args.gds,
                      lef_path=args.lef)
    return tcl_command(argv, name, lambda ap: add_arguments(ap, cls), build)


def tcl_command(argv, name: str, add_args, build, extblock=None) -> int:
    """The command line of a generator: --out, --cell, --gds, --lef and add_args(ap)'s options;
    build(args) returns the Tcl, or raises ValueError for a refusal (exit status 2). With
    extblock (a function of a GDS path that returns the shapes it added), --extblock GDS runs
    it on the GDS that Magic wrote, in place of the Tcl (a failure: exit status 1)."""
    ap = argparse.ArgumentParser(description=f"Write the Magic Tcl of {name}.")
    ap.add_argument("--out", required=extblock is None, help="Tcl file to write")
    ap.add_argument("--cell", default=name, help=f"cell name (default {name})")
    ap.add_argument("--gds", help="GDS path the script writes")
    ap.add_argument("--lef", help="LEF path the script writes")
    if extblock is not None:
        ap.add_argument("--extblock", metavar="GDS",
                        help="add EXTBlock over the rppd of GDS after Magic wrote it, and stop")
    add_args(ap)
    args = ap.parse_args(argv)
    if getattr(args, "extblock", None):
        try:
            n = extblock(args.extblock)
        except RuntimeError as err:
            print(f"{name}: {err}", file=sys.stderr)
            return 1
        print(f"{name}: EXTBlock over the rppd of {args.extblock} ({n} shapes)")
        return 0
    if not args.out:
        ap.error("--out is needed to write the Tcl")
    try:
        text = build(args)
    except ValueError as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 2
    with open(args.out, "w") as f:
        f.write(text)
    return 0


def main(argv=None) -> int:
    return command(argv, "gmcell", GmCellParams, device_table, layout_script)


if __name__ == "__main__":
    sys.exit(main())
