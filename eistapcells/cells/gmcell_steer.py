"""gmcell_steer: the always-biased gm unit that steers its output current (architecture D2's
fallback to gmcell's gated unit).

    vddg -[XMP, gate in]- o -[XMN1 .. XMNk, gate in]- vss      the inverter, always on
    o -[XMSI, gate en]- out                                    into the integration node
    o -[XMSD, gate enb]- dump                                  into the dump node

The inverter's sizes and defaults are gmcell's, so the two variants differ only in their
switching; both switches are NMOS of wsn_um x lsn_um.

Layout: gmcell's two rows without the source switches, right-aligned on o; the switches stand in
a column right of o, XMSI in the NMOS row and XMSD at the PMOS row's height outside its n-well,
en below and enb above, out and dump on Metal2 pads right of them.
Ports: in out dump en enb vddg vss, labelled on metal in the top cell.
"""

import sys
from dataclasses import dataclass

from .. import tech
from ..magic import MagicScript, Rect
from . import gmcell
from .gmcell import SD_GAP, Placer, check_params

PORTS = ("in", "out", "dump", "en", "enb", "vddg", "vss")

# Layout lengths (um), each from the rule it serves.
CONT_HALF = 0.15       # a diffusion contact's dog-bone: its diffusion reaches 0.15 um either side
PAD_DX = 0.28          # a switch's right contact to its pin's via: the via's pad abuts the contact


@dataclass(frozen=True)
class GmSteerParams:
    """Device sizes in um; the inverter's fields and defaults are GmCellParams'."""
    wn_um: float = 0.15    # NMOS of the inverter: each of nser_n devices in series
    ln_um: float = 29.0
    nser_n: int = 2
    wp_um: float = 0.15    # PMOS of the inverter
    lp_um: float = 6.0
    wsn_um: float = 0.15   # NMOS steering switches XMSI and XMSD
    lsn_um: float = 0.13
    kit: str = tech.KIT

    def __post_init__(self):
        check_params(self)

    def devices(self) -> dict:
        """Schematic devices: name -> (model, {pin: net}, w_um, l_um)."""
        devs = {"XMP": ("sg13_lv_pmos", {"d": "o", "g": "in", "s": "vddg", "b": "vddg"},
                        self.wp_um, self.lp_um)}
        nets = ["o"] + [f"nm{i}" for i in range(1, self.nser_n)] + ["vss"]
        for i in range(self.nser_n):
            devs[f"XMN{i + 1}"] = ("sg13_lv_nmos",
                                   {"d": nets[i], "g": "in", "s": nets[i + 1], "b": "vss"},
                                   self.wn_um, self.ln_um)
        # o is the switches' common source, as the tail of a steering pair.
        devs["XMSI"] = ("sg13_lv_nmos", {"d": "out", "g": "en", "s": "o", "b": "vss"},
                        self.wsn_um, self.lsn_um)
        devs["XMSD"] = ("sg13_lv_nmos", {"d": "dump", "g": "enb", "s": "o", "b": "vss"},
                        self.wsn_um, self.lsn_um)
        return devs


def device_table(p: GmSteerParams) -> dict:
    """The generator calls: instance -> (generator, params). Right contact S, left D.
    XMSI's gate contact faces down (en), XMSD's up (enb)."""
    return {
        "xn": ("sg13_lv_nmos", gmcell.gen_params(p.wn_um, p.ln_um, top=True)),
        "xp": ("sg13_lv_pmos", gmcell.gen_params(p.wp_um, p.lp_um, top=False)),
        "xsi": ("sg13_lv_nmos", gmcell.gen_params(p.wsn_um, p.lsn_um, top=False)),
        "xsd": ("sg13_lv_nmos", gmcell.gen_params(p.wsn_um, p.lsn_um, top=True)),
    }


def layout_script(p: GmSteerParams, geom: dict, cell: str = "gmcell_steer",
                  gds_path: str | None = None, lef_path: str | None = None) -> str:
    """Magic Tcl that draws gmcell_steer, its bounding box from the origin; geom is
    kitgeom.probe(device_table(p))."""
    return gmcell.at_origin(lambda x, y: _draw(p, geom, cell, x, y), gds_path, lef_path)


def _pin_pad(s: MagicScript, contact: Rect, x: float, y: float) -> Rect:
    """A Metal1 pad beside a switch's right contact with a via PAD_DX right of the contact's
    label (x, y), and a Metal2 pad over the via; returns the Metal2 pad."""
    xv = tech.snap(x + PAD_DX)
    # The pad abuts the contact's Metal1: a thin wire between a wide switch's tall contact and
    # a pad further out left a notch under 0.18 um (M1.b).
    s.paint("metal1", Rect(contact.x1, y - 0.13, xv + 0.15, y + 0.13))
    s.paint("via1", Rect(xv - 0.1, y - 0.1, xv + 0.1, y + 0.1))
    m2 = Rect(xv - 0.15, y - 0.25, xv + 0.15, y + 0.25)
    s.paint("metal2", m2)
    return m2


def _draw(p: GmSteerParams, geom: dict, cell: str, x_o: float, yn: float) -> MagicScript:
    s = MagicScript(cell)
    pl = Placer(s, geom, device_table(p))
    gn, gp, gsi, gsd = geom["xn"], geom["xp"], geom["xsi"], geom["xsd"]
    yp = tech.snap(yn + gmcell.row_pitch([gn, gsi], [gp, gsd]))
    # The switch column: XMSD's N+ diffusion NW.d from the n-well, which encloses XMP's P+
    # diffusion at o by NW.c; XMSI stands under it.
    x_sw = tech.snap(x_o + max(SD_GAP, 2 * CONT_HALF + tech.RULES["NW.c_encl_pdiff"]
                                        + tech.RULES["NW.d_space_ndiff"]))

    s.comment("NMOS row: vss | XMNk .. XMN1 (in) | o | XMSI (en) | out")
    chain, _x = gmcell.place_chain(pl, p.nser_n, x_o, yn)
    pl.put("xsi", "D", x_sw, yn)
    s.comment("PMOS row: vddg | XMP (in) | o, then outside the n-well: XMSD (enb) | dump")
    pl.put("xp", "S", x_o, yp)
    pl.put("xsd", "D", x_sw, yp)

    s.comment("the series NMOS nodes, and o to the switches: Metal1 from contact to contact")
    for a, b in list(zip(chain[:0:-1], chain[-2::-1])) + [("xn1", "xsi"), ("xp", "xsd")]:
        gmcell.link(s, pl, a, b)

    xv_end = tech.snap(pl.at("xsi", "S")[0] + PAD_DX + 0.15)
    vss_m1 = gmcell.substrate_taps(s, pl, chain[-1], f"XMN{p.nser_n}", yn, [gn, gsi],
                                   max(p.wn_um, p.wsn_um), xv_end)
    pdiff_half = max(p.wp_um / 2, CONT_HALF)
    vddg_m1 = gmcell.nwell_tap(s, pl, "xp", "XMP", yp, pdiff_half, x_o + CONT_HALF)
    in_m2 = gmcell.in_bridge(s, pl, p, chain, "xp")

    s.comment("o: Metal1 from the NMOS to the PMOS contact, clear of the gate strips")
    on, op_ = pl.at("xn1", "S"), pl.at("xp", "S")
    s.paint("metal1", Rect(x_o, on[1] - 0.08, x_o + 0.26, op_[1] + 0.08))

    s.comment("out and dump: Metal2 pads right of the switches, on vias off their contacts")
    out_m2 = _pin_pad(s, pl.sd("xsi", "S"), *pl.at("xsi", "S"))
    dump_m2 = _pin_pad(s, pl.sd("xsd", "S"), *pl.at("xsd", "S"))

    s.comment("en below XMSI, enb above XMSD: Metal2 pins grown from the gate strips")
    en_m2 = gmcell.gate_pin(s, pl, "xsi", down=True)
    enb_m2 = gmcell.gate_pin(s, pl, "xsd", down=False)

    gmcell.label_ports(s, [("in", "metal2", in_m2), ("out", "metal2", out_m2),
                           ("dump", "metal2", dump_m2), ("en", "metal2", en_m2),
                           ("enb", "metal2", enb_m2), ("vddg", "metal1", vddg_m1),
                           ("vss", "metal1", vss_m1)])
    return s


def add_arguments(ap) -> None:
    gmcell.add_arguments(ap, GmSteerParams)


def from_arguments(args) -> GmSteerParams:
    return gmcell.from_arguments(args, GmSteerParams)


def main(argv=None) -> int:
    return gmcell.command(argv, "gmcell_steer", GmSteerParams, device_table, layout_script)


if __name__ == "__main__":
    sys.exit(main())
