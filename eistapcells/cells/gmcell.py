"""gmcell: the push-pull inverter gm unit with enable switches in its source legs.

    vddg -[XMPS, gate enb]- sp -[XMP, gate in]- out -[XMN1 .. XMNk, gate in]- sn -[XMNS, gate en]- vss

The inverter's NMOS is k equal devices in series (the kit's generator draws at most 29 um), which
keeps its overdrive, and so gm*ro and gm/I, in range at the fast and hot corner.

Layout: two rows of horizontal devices (gate length along x), PMOS above in one n-well with its
tap, NMOS below with a substrate tap; both rows end at the shared output on the right.
Ports: in out en enb vddg vss, labelled on metal in the top cell.
"""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass, fields

from .. import kitgeom, tech
from ..magic import MagicScript, Rect

PORTS = ("in", "out", "en", "enb", "vddg", "vss")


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
        if self.kit != tech.KIT:
            raise ValueError(f"kit: {self.kit!r} is not supported; only {tech.KIT} is")
        if isinstance(self.nser_n, bool) or not isinstance(self.nser_n, numbers.Integral) \
                or not 1 <= self.nser_n <= 4:
            raise ValueError(f"nser_n: {self.nser_n!r} must be a whole number from 1 to 4")
        for f in fields(self):
            if f.name in ("kit", "nser_n"):
                continue
            value = getattr(self, f.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"{f.name}: {value!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{f.name}: {value!r} is not a finite number")
            device = "sg13_lv_pmos" if f.name in ("wp_um", "lp_um", "wsp_um", "lsp_um") \
                else "sg13_lv_nmos"
            lim = tech.MOS_LIMITS[device]
            lo, hi = (lim["w_min"], lim["w_max"]) if f.name.startswith("w") \
                else (lim["l_min"], lim["l_max"])
            if not lo <= value <= hi:
                raise ValueError(f"{f.name}: {value} um is outside the kit's range "
                                 f"{lo}..{hi} um for {device}")
            if not tech.on_grid(value):
                raise ValueError(f"{f.name}: {value} um is off the {tech.GRID_UM} um "
                                 f"manufacturing grid")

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


def _gen_params(w: float, l: float, top: bool) -> dict:
    # One gate contact only (top or bottom), so no lone Metal2 island is left (M2.d); no vias on
    # the diffusion contacts, whose grown Metal1 pad would sit 0.16 um from the gate strip (M1.b).
    return {"w": w, "l": l, "nf": 1, "m": 1, "topc": int(top), "botc": int(not top),
            "viasrc": 0, "viadrn": 0}


def device_table(p: GmCellParams) -> dict:
    """The generator calls: instance -> (generator, params). Right contact S, left D.
    The series NMOS are xn1 (at the output) .. xnk; one probe serves them all."""
    return {
        "xns": ("sg13_lv_nmos", _gen_params(p.wsn_um, p.lsn_um, top=False)),
        "xn": ("sg13_lv_nmos", _gen_params(p.wn_um, p.ln_um, top=True)),
        "xps": ("sg13_lv_pmos", _gen_params(p.wsp_um, p.lsp_um, top=True)),
        "xp": ("sg13_lv_pmos", _gen_params(p.wp_um, p.lp_um, top=False)),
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
    first = _draw(p, geom, cell, 20.0, 1.0)
    box = first.bbox()
    s = _draw(p, geom, cell, tech.snap(20.0 - box.x0), tech.snap(1.0 - box.y0))
    return s.finish(gds_path, lef_path)


def _draw(p: GmCellParams, geom: dict, cell: str, x_out: float, yn: float) -> MagicScript:
    s = MagicScript(cell)
    gn, gns, gp, gps = geom["xn"], geom["xns"], geom["xp"], geom["xps"]
    # Row lines run through the diffusion contacts; the rows' device boxes keep ROW_GAP apart.
    top_n = max(g.height_um - g.labels["D"][1] for g in (gn, gns))
    bot_p = max(g.labels["D"][1] for g in (gp, gps))
    yp = tech.snap(yn + top_n + ROW_GAP + bot_p)
    # Right-align both rows on the output contact.
    place, kinds = {}, {}

    def put(inst, lab, x, y, kind=None):
        kinds[inst] = kind or inst
        g = geom[kinds[inst]]
        x0 = tech.snap(x - g.labels[lab][0])
        y0 = tech.snap(y - g.labels[lab][1])
        place[inst] = (x0, y0)
        gen, params = device_table(p)[kinds[inst]]
        s.device(gen, inst, x0, y0, params, size=(g.width_um, g.height_um))
        for t in ("D", "S", "G"):
            s.expect_label(inst, t, x0 + g.labels[t][0], y0 + g.labels[t][1])

    def at(inst, lab):
        g, (x0, y0) = geom[kinds[inst]], place[inst]
        return (tech.snap(x0 + g.labels[lab][0]), tech.snap(y0 + g.labels[lab][1]))

    def moved(inst, r: Rect) -> Rect:
        x0, y0 = place[inst]
        return Rect(tech.snap(r.x0 + x0), tech.snap(r.y0 + y0), tech.snap(r.x1 + x0),
                    tech.snap(r.y1 + y0))

    s.comment("NMOS row: vss | XMNS (en) | sn | XMNk .. XMN1 (in) | out")
    x = x_out
    chain = [f"xn{i}" for i in range(1, p.nser_n + 1)]
    for inst in chain:
        put(inst, "S", x, yn, kind="xn")
        x = at(inst, "D")[0] - SD_GAP
    put("xns", "S", x, yn)
    s.comment("PMOS row: vddg | XMPS (enb) | sp | XMP (in) | out")
    put("xp", "S", x_out, yp)
    x_sp = at("xp", "D")[0] - SD_GAP
    put("xps", "S", x_sp, yp)

    m1h = tech.RULES["M1.a_width"] / 2
    s.comment("internal nodes (sn, the series NMOS nodes, sp): Metal1 from contact to contact")
    links = [("xns", chain[-1]), ("xps", "xp")] + list(zip(chain[:0:-1], chain[-2::-1]))
    for a, b in links:
        ra = moved(a, geom[kinds[a]].sd_m1["S"])
        rb = moved(b, geom[kinds[b]].sd_m1["D"])
        y = at(a, "S")[1]
        s.paint("metal1", Rect(ra.x0, y - m1h, rb.x1, y + m1h))

    s.comment("substrate tap beside XMNS, tied to its left contact: vss")
    dl = moved("xns", gns.sd_m1["D"]).x0 - 0.07   # left edge of the switch's diffusion
    ptap = Rect(tech.snap(dl - TAP_GAP - PTAP_W), yn - TAP_H / 2, tech.snap(dl - TAP_GAP),
                yn + TAP_H / 2)
    s.paint("psubdiff", ptap)
    cx = tech.snap((ptap.x0 + ptap.x1) / 2)
    s.paint("psubdiffcont", Rect(cx - 0.08, yn - 0.08, cx + 0.08, yn + 0.08))
    s.paint("metal1", Rect(ptap.x0 + 0.05, yn - m1h, moved("xns", gns.sd_m1["D"]).x1, yn + m1h))
    s.comment("a substrate tap strip under the whole NMOS row: no N+ diffusion is more than")
    s.comment("20 um from a tie (LU.b); clear of the switch's gate strip above it (M1.b)")
    bot_n = max(g.labels["D"][1] for g in (gn, gns))
    below = max(bot_n + STRIP_GAP, max(p.wn_um, p.wsn_um) / 2 + STRIP_FROM_GATE)
    strip = Rect(ptap.x0, tech.snap(yn - below - TAP_H), tech.snap(x_out + 0.3),
                 tech.snap(yn - below))
    s.paint("psubdiff", strip)
    sy = tech.snap((strip.y0 + strip.y1) / 2)
    s.paint("psubdiffcont", Rect(strip.x0 + 0.07, sy - 0.08, strip.x1 - 0.07, sy + 0.08))
    s.paint("metal1", Rect(strip.x0 + 0.02, sy - 0.13, strip.x1 - 0.02, sy + 0.13))
    vss_m1 = Rect(ptap.x0 + 0.05, sy - 0.13, ptap.x1 - 0.05, yn + 0.13)
    s.paint("metal1", vss_m1)

    s.comment("n-well tap beside XMPS, tied to its left contact: vddg (the PMOS bodies)")
    dl = moved("xps", gps.sd_m1["D"]).x0 - 0.07
    ntap = Rect(tech.snap(dl - TAP_GAP - NTAP_W), yp - TAP_H / 2, tech.snap(dl - TAP_GAP),
                yp + TAP_H / 2)
    s.paint("nsubdiff", ntap)
    s.paint("nsubdiffcont", Rect(ntap.x0 + 0.07, yp - 0.08, ntap.x1 - 0.07, yp + 0.08))
    vddg_m1 = Rect(ntap.x0 + 0.02, yp - 0.13, ntap.x1 - 0.02, yp + 0.13)
    s.paint("metal1", vddg_m1)
    s.paint("metal1", Rect(ntap.x0 + 0.02, yp - m1h, moved("xps", gps.sd_m1["D"]).x1, yp + m1h))
    pdiff_half = max(p.wp_um / 2, p.wsp_um / 2, 0.15)   # 0.15: the contacts' dog-bone
    half = tech.snap(max(pdiff_half + tech.RULES["NW.c_encl_pdiff"],
                         TAP_H / 2 + tech.RULES["NW.e_encl_ntap"]))
    well = Rect(ntap.x0 - tech.RULES["NW.e_encl_ntap"], yp - half,
                tech.snap(x_out + 0.15 + tech.RULES["NW.c_encl_pdiff"]), yp + half)
    s.paint("nwell", well)

    s.comment("in: Metal2 along the series NMOS gate strips, and a bridge up to the PMOS gate strip")
    strips = [moved(inst, gn.gate_m2) for inst in chain]
    if len(chain) > 1:
        s.paint("metal2", Rect(strips[-1].x0, strips[0].y0, strips[0].x1, strips[0].y1))
    gn_m2, gp_m2 = strips[0], moved("xp", gp.gate_m2)
    bx0 = tech.snap(max(gn_m2.x0, gp_m2.x0) + 0.5)
    bx1 = tech.snap(min(gn_m2.x1, gp_m2.x1) - 0.5)
    if bx1 - bx0 < BRIDGE_MIN:
        raise ValueError(f"ln_um {p.ln_um} um and lp_um {p.lp_um} um: the NMOS and PMOS gate "
                         f"strips overlap too little for the in bridge (the shorter gate must "
                         f"be about 2.3 um or more)")
    in_m2 = Rect(bx0, gn_m2.y0, bx1, gp_m2.y1)
    s.paint("metal2", in_m2)

    s.comment("out: Metal1 from the NMOS to the PMOS output contact, clear of the gate strips;")
    s.comment("a via to a Metal2 pin halfway")
    on, op_ = at("xn1", "S"), at("xp", "S")
    out_m1 = Rect(x_out, on[1] - 0.08, x_out + 0.26, op_[1] + 0.08)
    s.paint("metal1", out_m1)
    ym = tech.snap((on[1] + op_[1]) / 2)
    s.paint("via1", Rect(x_out + 0.03, ym - 0.1, x_out + 0.23, ym + 0.1))
    out_m2 = Rect(x_out - 0.02, ym - 0.25, x_out + 0.28, ym + 0.25)
    s.paint("metal2", out_m2)

    s.comment("en below XMNS, enb above XMPS: Metal2 pins grown from the gate strips")
    e = moved("xns", gns.gate_m2)
    en_m2 = Rect(e.x0 - 0.05, tech.snap(e.y0 - PIN_EXT), e.x1 + 0.05, e.y1)
    s.paint("metal2", en_m2)
    e = moved("xps", gps.gate_m2)
    enb_m2 = Rect(e.x0 - 0.05, e.y0, e.x1 + 0.05, tech.snap(e.y1 + PIN_EXT))
    s.paint("metal2", enb_m2)

    for i, (name, layer, r) in enumerate((("in", "metal2", in_m2), ("out", "metal2", out_m2),
                                          ("en", "metal2", en_m2), ("enb", "metal2", enb_m2),
                                          ("vddg", "metal1", vddg_m1),
                                          ("vss", "metal1", vss_m1)), start=1):
        s.label(name, layer, r, port=i)
    return s


def add_arguments(ap: argparse.ArgumentParser) -> None:
    """One option a size parameter (--wn-um, --ln-um, --nser-n, ...), defaults as GmCellParams."""
    for f in fields(GmCellParams):
        kind = {"kit": str, "nser_n": int}.get(f.name, float)
        ap.add_argument("--" + f.name.replace("_", "-"), dest=f.name, type=kind, default=f.default)


def from_arguments(args) -> GmCellParams:
    return GmCellParams(**{f.name: getattr(args, f.name) for f in fields(GmCellParams)})


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write the Magic Tcl of gmcell.")
    ap.add_argument("--out", required=True, help="Tcl file to write")
    ap.add_argument("--cell", default="gmcell", help="cell name (default gmcell)")
    ap.add_argument("--gds", help="GDS path the script writes")
    ap.add_argument("--lef", help="LEF path the script writes")
    add_arguments(ap)
    args = ap.parse_args(argv)
    try:
        p = from_arguments(args)
        geom = kitgeom.probe(device_table(p))
        text = layout_script(p, geom, cell=args.cell, gds_path=args.gds, lef_path=args.lef)
    except ValueError as err:
        print(f"gmcell: {err}", file=sys.stderr)
        return 2
    with open(args.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
